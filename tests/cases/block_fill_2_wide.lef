# Test input: lef/vireo_fill_2.lef with SIZE 1.2 in place of 0.96, half a site wider than its two sites.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vireo_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN vireo_fill_2 0 0 ;
  SIZE 1.2 BY 7.56 ;
  SYMMETRY X Y ;
  SITE vireo_dh ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 0.96 7.78 ;
    END
  END VSS
END vireo_fill_2

END LIBRARY
