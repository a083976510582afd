# lef/knv_th23_1.lef as knv_case_1, with a Metal2 OBS over the tracks of pin A
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO knv_case_1
  CLASS CORE ;
  FOREIGN knv_case_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE KnevraSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.400400 ;
    PORT
      LAYER Metal1 ;
        RECT 1.415 1.390 4.225 1.550 ;
        RECT 2.300 1.160 2.500 1.390 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.594100 ;
    PORT
      LAYER Metal1 ;
        RECT 0.395 1.810 3.715 1.970 ;
        RECT 0.860 1.580 1.060 1.810 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.539500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.905 2.230 4.420 2.390 ;
        RECT 4.220 2.000 4.420 2.230 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.206700 ;
    ANTENNADIFFAREA 0.787600 ;
    PORT
      LAYER Metal1 ;
        RECT 5.800 2.620 6.000 3.150 ;
        RECT 5.660 2.420 6.000 2.620 ;
        RECT 5.800 1.550 6.000 2.420 ;
        RECT 4.475 1.390 6.000 1.550 ;
        RECT 5.800 0.500 6.000 1.390 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.240 4.000 ;
        RECT 4.220 2.940 4.480 3.560 ;
        RECT 5.240 2.940 5.500 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.650 0.220 0.910 0.710 ;
        RECT 2.690 0.220 2.950 0.710 ;
        RECT 3.710 0.220 3.970 0.710 ;
        RECT 5.240 0.220 5.500 0.710 ;
        RECT 0.000 -0.220 6.240 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.630 2.940 0.930 3.280 ;
        RECT 2.670 2.940 2.970 3.280 ;
        RECT 0.140 2.600 1.420 2.760 ;
        RECT 1.670 2.600 4.990 2.760 ;
        RECT 5.320 1.790 5.620 2.090 ;
        RECT 0.140 0.970 1.420 1.130 ;
        RECT 3.200 0.970 4.480 1.130 ;
        RECT 1.650 0.450 1.950 0.790 ;
        RECT 3.200 0.500 3.460 0.970 ;
        RECT 4.220 0.500 4.480 0.970 ;
        RECT 4.710 0.450 5.010 0.790 ;
      LAYER Metal2 ;
        RECT 1.320 1.060 4.320 1.650 ;
        RECT 0.630 2.980 2.970 3.180 ;
        RECT 1.700 0.730 1.900 2.980 ;
        RECT 5.370 0.730 5.570 2.090 ;
        RECT 1.650 0.530 5.570 0.730 ;
  END
END knv_case_1
END LIBRARY

