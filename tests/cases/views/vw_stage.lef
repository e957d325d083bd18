# Size of vw_stage for the views tests

VERSION 5.7 ;

MACRO vw_other
  CLASS CORE ;
  SIZE 9.6 BY 7.56 ;
END vw_other

MACRO vw_stage
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SITE vw_site ;
END vw_stage

END LIBRARY
