# Case LEF of knv_regtmr_1 for the writers' tests, written by tests/cases/liberty/lefs.tcl, not from a layout
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO knv_regtmr_1
  CLASS CORE ;
  FOREIGN knv_regtmr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 46.080 BY 3.780 ;
  SYMMETRY X Y ;
  SITE KnevraSite ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 0.760 0.560 2.600 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 0.760 1.520 2.600 ;
    END
  END D1
  PIN KI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.320 0.760 2.480 2.600 ;
    END
  END KI
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.280 0.760 3.440 2.600 ;
    END
  END RST
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.240 0.760 4.400 2.600 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.200 0.760 5.360 2.600 ;
    END
  END Q1
  PIN KO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.160 0.760 6.320 2.600 ;
    END
  END KO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 46.080 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 46.080 0.220 ;
    END
  END VSS
END knv_regtmr_1

END LIBRARY
