VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zedet_sc_hd__tgmux2i_1
  CLASS CORE ;
  FOREIGN zedet_sc_hd__tgmux2i_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.145500 ;
    PORT
      LAYER li1 ;
        RECT 0.950 1.275 1.120 1.355 ;
        RECT 0.605 1.105 1.120 1.275 ;
        RECT 0.950 1.025 1.120 1.105 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.145500 ;
    PORT
      LAYER li1 ;
        RECT 3.020 1.275 3.190 1.355 ;
        RECT 3.020 1.105 3.535 1.275 ;
        RECT 3.020 1.025 3.190 1.105 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.410 0.315 1.880 ;
        RECT 1.640 1.580 1.810 1.910 ;
        RECT 2.330 0.410 2.500 1.035 ;
      LAYER met1 ;
        RECT 0.085 1.865 0.375 1.910 ;
        RECT 1.580 1.865 1.870 1.910 ;
        RECT 0.085 1.725 1.870 1.865 ;
        RECT 0.085 1.680 0.375 1.725 ;
        RECT 1.580 1.680 1.870 1.725 ;
        RECT 0.085 0.565 0.375 0.610 ;
        RECT 2.270 0.565 2.560 0.610 ;
        RECT 0.085 0.425 2.560 0.565 ;
        RECT 0.085 0.380 0.375 0.425 ;
        RECT 2.270 0.380 2.560 0.425 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER li1 ;
        RECT 2.330 1.580 2.500 2.205 ;
        RECT 1.640 0.705 1.810 1.035 ;
        RECT 3.825 0.735 3.995 2.205 ;
      LAYER met1 ;
        RECT 2.270 2.190 2.560 2.235 ;
        RECT 3.765 2.190 4.055 2.235 ;
        RECT 2.270 2.050 4.055 2.190 ;
        RECT 2.270 2.005 2.560 2.050 ;
        RECT 3.765 2.005 4.055 2.050 ;
        RECT 1.580 0.890 1.870 0.935 ;
        RECT 3.765 0.890 4.055 0.935 ;
        RECT 1.580 0.750 4.055 0.890 ;
        RECT 1.580 0.705 1.870 0.750 ;
        RECT 3.765 0.705 4.055 0.750 ;
    END
  END S_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.085 0.775 0.595 ;
        RECT 3.365 0.085 3.535 0.595 ;
        RECT 0.000 -0.085 4.140 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.330 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 4.140 2.805 ;
        RECT 0.605 2.135 0.775 2.635 ;
        RECT 3.365 2.135 3.535 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 4.140 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.421200 ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.265 2.155 2.465 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 1.295 0.265 1.465 2.465 ;
        RECT 2.675 0.265 2.845 2.465 ;
  END
END zedet_sc_hd__tgmux2i_1
END LIBRARY

