# vw_stage without a SIZE

VERSION 5.7 ;

MACRO vw_stage
  CLASS CORE ;
  SITE vw_site ;
END vw_stage

END LIBRARY
