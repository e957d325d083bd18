VERSION 5.7 ;
PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

SITE IOSite
  SIZE 1 BY 180 ;
END IOSite

MACRO cell_a
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0 0 1 1 ;
    END
  END A
END cell_a

SITE AfterMacro
  SIZE 9 BY 9 ;
END AfterMacro
this text after the first macro is never read ( ;
