VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO brthold__th23st_1
  CLASS CORE ;
  FOREIGN brthold__th23st_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE brthold_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.373500 ;
    PORT
      LAYER li1 ;
        RECT 1.280 0.995 1.490 1.325 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.534000 ;
    PORT
      LAYER li1 ;
        RECT 0.790 4.160 2.030 4.330 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.534000 ;
    PORT
      LAYER li1 ;
        RECT 0.290 3.820 2.520 3.990 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 5.060 5.525 ;
        RECT 3.495 4.535 3.665 5.355 ;
        RECT 4.515 4.955 4.825 5.355 ;
        RECT 0.625 0.085 0.795 0.905 ;
        RECT 2.475 0.085 2.645 0.905 ;
        RECT 4.515 0.085 4.825 0.485 ;
        RECT 0.000 -0.085 5.060 0.085 ;
      LAYER met1 ;
        RECT 0.000 5.200 5.060 5.680 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 5.060 1.100 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.340 5.060 5.525 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.250 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 3.495 2.805 3.665 3.965 ;
        RECT 0.000 2.635 5.060 2.805 ;
        RECT 1.445 1.545 1.775 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.453750 ;
    PORT
      LAYER li1 ;
        RECT 3.865 4.955 4.195 5.125 ;
        RECT 3.945 4.360 4.115 4.955 ;
        RECT 3.140 4.190 4.115 4.360 ;
        RECT 3.945 3.205 4.115 4.190 ;
        RECT 3.865 3.035 4.195 3.205 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 1.075 4.850 1.245 5.180 ;
        RECT 1.525 4.670 1.695 5.180 ;
        RECT 2.025 4.850 2.195 5.180 ;
        RECT 2.735 4.670 2.905 5.180 ;
        RECT 1.525 4.500 2.905 4.670 ;
        RECT 4.285 4.110 4.455 4.440 ;
        RECT 0.175 3.480 1.245 3.650 ;
        RECT 0.175 2.990 0.345 3.480 ;
        RECT 0.545 3.070 0.875 3.300 ;
        RECT 1.075 2.990 1.245 3.480 ;
        RECT 1.525 3.480 3.165 3.650 ;
        RECT 1.525 2.990 1.695 3.480 ;
        RECT 2.395 3.070 2.725 3.300 ;
        RECT 2.995 2.990 3.165 3.480 ;
        RECT 0.095 1.545 0.425 2.395 ;
        RECT 3.640 1.885 3.970 2.055 ;
        RECT 4.285 1.805 4.455 2.135 ;
        RECT 0.095 0.315 0.425 0.825 ;
        RECT 0.995 0.315 1.325 0.825 ;
        RECT 1.525 0.255 1.695 0.590 ;
      LAYER met1 ;
        RECT 1.015 4.830 4.515 5.060 ;
        RECT 2.415 3.330 2.705 4.830 ;
        RECT 4.225 4.160 4.515 4.830 ;
        RECT 0.565 3.100 2.705 3.330 ;
        RECT 0.115 1.855 4.515 2.085 ;
        RECT 1.820 0.620 1.990 1.855 ;
        RECT 0.115 0.390 1.305 0.620 ;
        RECT 1.465 0.390 1.990 0.620 ;
  END
END brthold__th23st_1
END LIBRARY

