# small LEF for the macro size reader
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO DesignType STRING ;
END PROPERTYDEFINITIONS

SITE  CoreSite
    CLASS       CORE ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 1.2 0.5 1.6 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.9 0.4 1.2 3.2 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.1 0.1 0.2 0.2 ;
  END
  PROPERTY DesignType "core" ;
END inv_1

MACRO dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 13.92 BY 3.78 ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 1.2 0.5 1.6 ;
    END
  END CLK
END dff_1

MACRO tall_2
  CLASS CORE ;
  SIZE 0.96 BY 7.56 ;
END tall_2

END LIBRARY
