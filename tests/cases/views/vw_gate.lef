# Size of vw_gate for the views tests

VERSION 5.7 ;

MACRO vw_gate
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SITE vw_site ;
END vw_gate

END LIBRARY
