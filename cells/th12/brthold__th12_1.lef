VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO brthold__th12_1
  CLASS CORE ;
  FOREIGN brthold__th12_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.440 ;
  SYMMETRY X Y ;
  SITE brthold_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.250 1.075 0.580 1.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.800 1.075 1.130 1.245 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 2.300 5.525 ;
        RECT 1.095 4.535 1.265 5.355 ;
        RECT 1.945 4.445 2.115 5.355 ;
        RECT 1.865 4.115 2.115 4.445 ;
        RECT 1.945 4.110 2.115 4.115 ;
        RECT 0.605 0.085 0.775 0.885 ;
        RECT 1.755 0.085 2.035 0.485 ;
        RECT 0.000 -0.085 2.300 0.085 ;
      LAYER met1 ;
        RECT 0.000 5.200 2.300 5.680 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 2.300 1.100 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.340 2.300 5.525 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 1.095 2.805 1.265 3.965 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.175 1.715 0.345 2.635 ;
        RECT 0.095 1.545 0.425 1.715 ;
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.437250 ;
    PORT
      LAYER li1 ;
        RECT 1.445 4.955 1.775 5.125 ;
        RECT 1.525 3.205 1.695 4.955 ;
        RECT 1.445 3.035 1.775 3.205 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 0.955 2.225 1.285 2.395 ;
        RECT 1.035 1.715 1.205 2.225 ;
        RECT 0.955 1.545 1.560 1.715 ;
        RECT 1.390 0.805 1.560 1.545 ;
        RECT 0.095 0.295 0.425 0.805 ;
        RECT 0.955 0.635 1.560 0.805 ;
        RECT 0.955 0.295 1.285 0.635 ;
      LAYER met1 ;
        RECT 0.115 0.390 1.265 0.620 ;
  END
END brthold__th12_1
END LIBRARY

