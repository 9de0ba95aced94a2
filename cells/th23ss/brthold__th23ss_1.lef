VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO brthold__th23ss_1
  CLASS CORE ;
  FOREIGN brthold__th23ss_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 5.440 ;
  SYMMETRY X Y ;
  SITE brthold_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.260 1.245 1.430 1.325 ;
        RECT 0.730 1.075 1.430 1.245 ;
        RECT 1.260 0.995 1.430 1.075 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.345000 ;
    PORT
      LAYER li1 ;
        RECT 0.390 1.495 1.920 1.665 ;
        RECT 0.390 0.995 0.560 1.495 ;
        RECT 1.750 0.995 1.920 1.495 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.345000 ;
    PORT
      LAYER li1 ;
        RECT 0.580 1.835 2.410 2.005 ;
        RECT 2.240 0.995 2.410 1.835 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 3.220 5.525 ;
        RECT 1.000 4.855 1.170 5.355 ;
        RECT 2.815 4.115 2.985 5.355 ;
        RECT 0.605 0.085 0.775 0.585 ;
        RECT 2.395 0.085 2.565 0.585 ;
        RECT 2.815 0.085 2.985 1.325 ;
        RECT 0.000 -0.085 3.220 0.085 ;
      LAYER met1 ;
        RECT 0.000 5.200 3.220 5.680 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 3.220 1.100 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.340 3.220 5.525 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.410 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 1.000 2.805 1.170 3.325 ;
        RECT 0.000 2.635 2.225 2.805 ;
        RECT 2.735 2.635 3.220 2.805 ;
        RECT 1.105 2.175 1.275 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.840000 ;
    ANTENNADIFFAREA 0.437250 ;
    PORT
      LAYER li1 ;
        RECT 0.570 3.780 0.740 5.185 ;
        RECT 0.570 3.610 1.695 3.780 ;
        RECT 0.570 2.995 0.740 3.610 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 0.910 4.360 1.080 4.440 ;
        RECT 2.395 4.360 2.565 5.160 ;
        RECT 0.910 4.190 2.565 4.360 ;
        RECT 0.910 4.110 1.080 4.190 ;
        RECT 2.395 2.425 2.565 4.190 ;
        RECT 2.315 2.255 2.750 2.425 ;
        RECT 2.580 2.000 2.750 2.255 ;
        RECT 0.095 0.315 0.425 0.825 ;
        RECT 1.025 0.315 1.355 0.825 ;
        RECT 1.535 0.255 1.705 0.585 ;
      LAYER met1 ;
        RECT 2.520 0.610 2.810 2.300 ;
        RECT 0.115 0.380 1.335 0.610 ;
        RECT 1.475 0.380 2.810 0.610 ;
  END
END brthold__th23ss_1
END LIBRARY

