# Size of vw_switch for the views tests

VERSION 5.7 ;

MACRO vw_switch
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SITE vw_site ;
END vw_switch

END LIBRARY
