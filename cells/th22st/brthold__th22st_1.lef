VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO brthold__th22st_1
  CLASS CORE ;
  FOREIGN brthold__th22st_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE brthold_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.373500 ;
    PORT
      LAYER li1 ;
        RECT 1.275 1.075 1.605 1.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.373500 ;
    PORT
      LAYER li1 ;
        RECT 1.845 0.995 2.015 1.325 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 2.760 5.525 ;
        RECT 0.605 4.535 0.775 5.355 ;
        RECT 2.400 4.445 2.570 5.355 ;
        RECT 2.355 4.115 2.570 4.445 ;
        RECT 2.355 0.825 2.525 1.325 ;
        RECT 1.980 0.315 2.525 0.825 ;
        RECT 2.060 0.085 2.525 0.315 ;
        RECT 0.000 -0.085 2.760 0.085 ;
      LAYER met1 ;
        RECT 0.000 5.200 2.760 5.680 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 2.760 1.100 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.340 2.760 5.525 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.805 0.775 3.625 ;
        RECT 0.000 2.635 2.760 2.805 ;
        RECT 1.200 1.715 1.370 2.635 ;
        RECT 1.120 1.545 1.450 1.715 ;
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.437250 ;
    PORT
      LAYER li1 ;
        RECT 0.095 4.955 0.425 5.125 ;
        RECT 0.175 4.700 0.345 4.955 ;
        RECT 0.095 4.530 0.345 4.700 ;
        RECT 0.095 4.020 0.265 4.530 ;
        RECT 0.995 4.020 1.165 4.440 ;
        RECT 0.095 3.850 1.165 4.020 ;
        RECT 0.175 3.205 0.345 3.850 ;
        RECT 0.095 3.035 0.425 3.205 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 1.150 4.850 1.320 5.180 ;
        RECT 0.435 4.190 0.765 4.360 ;
        RECT 1.150 2.990 1.320 3.320 ;
        RECT 1.630 2.990 1.800 5.180 ;
        RECT 2.060 4.850 2.230 5.180 ;
        RECT 2.060 2.990 2.230 3.320 ;
        RECT 1.980 2.225 2.310 2.395 ;
        RECT 0.370 1.885 0.700 2.055 ;
        RECT 2.060 1.715 2.230 2.225 ;
        RECT 1.980 1.545 2.310 1.715 ;
        RECT 1.120 0.295 1.450 0.805 ;
      LAYER met1 ;
        RECT 1.090 4.830 2.290 5.060 ;
        RECT 0.455 4.160 1.860 4.390 ;
        RECT 1.090 3.100 2.290 3.330 ;
        RECT 0.390 1.855 2.290 2.085 ;
        RECT 0.420 0.620 0.650 1.855 ;
        RECT 0.420 0.390 1.430 0.620 ;
  END
END brthold__th22st_1
END LIBRARY

