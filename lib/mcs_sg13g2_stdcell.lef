VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO mcs_dfftspc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mcs_dfftspc_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 1.74 3.145 1.9 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.79 2.52 1.46 2.68 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.36 0.5 4.52 3.28 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.28 1.35 1.965 1.51 ;
      RECT 0.28 1.51 0.44 3.28 ;
      RECT 0.635 1.69 0.795 1.74 ;
      RECT 0.635 1.9 0.795 1.95 ;
      RECT 0.79 0.5 0.95 1.35 ;
      RECT 1.045 2.47 1.205 2.52 ;
      RECT 1.045 2.68 1.205 2.73 ;
      RECT 1.25 0.22 1.51 0.71 ;
      RECT 1.25 3.07 1.51 3.56 ;
      RECT 1.455 1.69 1.615 1.74 ;
      RECT 1.455 1.9 1.615 1.95 ;
      RECT 1.81 2.13 3.495 2.29 ;
      RECT 1.81 2.29 1.97 3.28 ;
      RECT 1.965 1.3 2.125 1.56 ;
      RECT 2.32 0.5 2.48 1.35 ;
      RECT 2.32 1.35 3.495 1.51 ;
      RECT 2.83 0.5 2.99 0.96 ;
      RECT 2.83 0.96 4.005 1.12 ;
      RECT 2.985 1.69 3.145 1.74 ;
      RECT 2.985 1.9 3.145 1.95 ;
      RECT 3.34 2.52 4.005 2.68 ;
      RECT 3.34 2.68 3.5 3.28 ;
      RECT 3.495 1.3 3.655 1.56 ;
      RECT 3.495 2.08 3.655 2.34 ;
      RECT 3.8 0.22 4.06 0.71 ;
      RECT 3.8 3.07 4.06 3.56 ;
      RECT 4.005 0.91 4.165 1.17 ;
      RECT 4.005 2.47 4.165 2.73 ;
  END
END mcs_dfftspc_1

MACRO mcs_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN mcs_tap 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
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
  END VSS
END mcs_tap

MACRO mcs_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN mcs_fill_1 0 0 ;
  SIZE 0.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.48 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END mcs_fill_1

MACRO mcs_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN mcs_fill_2 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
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
  END VSS
END mcs_fill_2

MACRO mcs_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN mcs_fill_4 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
END mcs_fill_4

END LIBRARY
