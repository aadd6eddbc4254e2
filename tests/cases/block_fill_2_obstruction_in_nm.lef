# Test input: lef/vireo_fill_2.lef with a Metal2 obstruction over the cell written in nm, so it covers the block.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vireo_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN vireo_fill_2 0 0 ;
  SIZE 0.96 BY 7.56 ;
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
  OBS
    LAYER Metal2 ;
      RECT 0 0 960 7560 ;
  END
END vireo_fill_2

END LIBRARY
