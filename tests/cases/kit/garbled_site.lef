VERSION 5.7 ;
SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.7.8 ;
END CoreSite
