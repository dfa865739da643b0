VERSION 5.8 ;

MACRO demo_inv
  CLASS CORE ;
  SIZE 0.96 BY 5.31 ;
  SITE hevel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.0 0.3 3.0 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.6 1.0 0.8 3.0 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.75 0.96 5.87 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.56 0.96 0.56 ;
    END
  END VSS
END demo_inv

MACRO demo_tap
  CLASS CORE WELLTAP ;
  SIZE 0.96 BY 5.31 ;
  SITE hevel_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END demo_tap

END LIBRARY
