# Test input: lef/vireo_mcml_buf_1.lef with an input pin EN added.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vireo_mcml_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vireo_mcml_buf_1 0 0 ;
  SIZE 2.4 BY 7.56 ;
  SYMMETRY X Y ;
  SITE vireo_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 1.305 1.395 1.595 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 5.965 1.395 6.255 ;
    END
  END A_N
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 3.0 0.525 3.29 ;
    END
  END EN
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 5.27 1.785 6.96 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 0.6 1.785 2.29 ;
    END
  END X_N
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 2.4 1.78 ;
        RECT 0 5.78 2.4 5.98 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.68 2.4 3.88 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 1.07 2.03 1.23 3.56 ;
        RECT 1.07 4 1.23 5.53 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.21 0 0.37 1.1 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 2.4 7.78 ;
        RECT 0.21 6.46 0.37 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.135 1.305 0.71 1.595 ;
      RECT 0.135 5.965 0.71 6.255 ;
      RECT 0.615 0.585 1.25 0.875 ;
      RECT 0.615 6.685 1.25 6.975 ;
      RECT 1.41 2.47 2.265 2.76 ;
      RECT 1.41 4.8 2.265 5.09 ;
    LAYER Metal2 ;
      RECT 0.14 1.305 0.34 6.255 ;
      RECT 0.62 0.585 0.82 6.975 ;
      RECT 2.06 2.47 2.26 5.09 ;
  END
END vireo_mcml_buf_1

END LIBRARY
