VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zedet_sc_hd__dff_ms_1
  CLASS CORE ;
  FOREIGN zedet_sc_hd__dff_ms_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.120 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.175500 ;
    PORT
      LAYER li1 ;
        RECT 1.635 1.275 1.805 1.355 ;
        RECT 1.525 1.105 1.805 1.275 ;
        RECT 1.635 1.025 1.805 1.105 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.159000 ;
    PORT
      LAYER li1 ;
        RECT 2.710 1.275 2.880 1.355 ;
        RECT 2.445 1.105 2.880 1.275 ;
        RECT 2.710 1.025 2.880 1.105 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 0.595 ;
        RECT 1.375 0.085 1.545 0.595 ;
        RECT 2.495 0.085 2.665 0.595 ;
        RECT 4.795 0.085 4.965 0.595 ;
        RECT 7.385 0.085 7.555 0.595 ;
        RECT 8.660 0.085 8.830 0.595 ;
        RECT 9.645 0.085 9.815 0.595 ;
        RECT 0.000 -0.085 10.120 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 10.120 0.240 ;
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
        RECT -0.190 1.305 10.310 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 10.120 2.805 ;
        RECT 0.175 1.795 0.345 2.635 ;
        RECT 1.375 1.795 1.545 2.635 ;
        RECT 2.495 2.135 2.665 2.635 ;
        RECT 4.795 2.135 4.965 2.635 ;
        RECT 7.385 2.135 7.555 2.635 ;
        RECT 8.660 1.795 8.830 2.635 ;
        RECT 9.645 1.795 9.815 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 10.120 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.526500 ;
    PORT
      LAYER li1 ;
        RECT 9.215 1.275 9.385 2.465 ;
        RECT 9.215 1.105 9.515 1.275 ;
        RECT 9.215 0.265 9.385 1.105 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.515 1.140 0.685 1.880 ;
        RECT 0.945 0.265 1.115 2.465 ;
        RECT 1.975 0.265 2.145 2.465 ;
        RECT 3.050 0.265 3.220 2.465 ;
        RECT 3.390 1.400 3.560 2.205 ;
        RECT 3.390 0.410 3.560 1.135 ;
        RECT 3.730 0.265 3.900 2.465 ;
        RECT 4.160 1.540 4.330 1.880 ;
        RECT 4.640 1.305 4.810 1.635 ;
        RECT 4.160 0.735 4.330 1.095 ;
        RECT 5.120 0.980 5.290 1.310 ;
        RECT 5.550 0.265 5.720 2.465 ;
        RECT 5.980 1.450 6.150 1.880 ;
        RECT 5.980 0.735 6.150 1.095 ;
        RECT 6.410 0.265 6.580 2.465 ;
        RECT 6.750 1.580 6.920 2.205 ;
        RECT 7.230 1.305 7.400 1.635 ;
        RECT 6.750 0.410 6.920 1.035 ;
        RECT 7.710 0.980 7.880 1.310 ;
        RECT 8.140 0.265 8.310 2.465 ;
        RECT 8.875 1.210 9.045 1.555 ;
      LAYER met1 ;
        RECT 0.885 2.190 1.175 2.235 ;
        RECT 3.330 2.190 3.620 2.235 ;
        RECT 6.690 2.190 6.980 2.235 ;
        RECT 0.885 2.050 6.980 2.190 ;
        RECT 0.885 2.005 1.175 2.050 ;
        RECT 3.330 2.005 3.620 2.050 ;
        RECT 6.690 2.005 6.980 2.050 ;
        RECT 0.455 1.865 0.745 1.910 ;
        RECT 1.915 1.865 2.205 1.910 ;
        RECT 4.100 1.865 4.390 1.910 ;
        RECT 5.920 1.865 6.210 1.910 ;
        RECT 0.455 1.725 6.210 1.865 ;
        RECT 0.455 1.680 0.745 1.725 ;
        RECT 1.915 1.680 2.205 1.725 ;
        RECT 4.100 1.680 4.390 1.725 ;
        RECT 5.920 1.680 6.210 1.725 ;
        RECT 4.580 1.540 4.870 1.585 ;
        RECT 5.490 1.540 5.780 1.585 ;
        RECT 4.580 1.400 5.780 1.540 ;
        RECT 4.580 1.355 4.870 1.400 ;
        RECT 5.490 1.355 5.780 1.400 ;
        RECT 7.170 1.540 7.460 1.585 ;
        RECT 8.080 1.540 8.370 1.585 ;
        RECT 8.815 1.540 9.105 1.585 ;
        RECT 7.170 1.400 9.105 1.540 ;
        RECT 7.170 1.355 7.460 1.400 ;
        RECT 8.080 1.355 8.370 1.400 ;
        RECT 8.815 1.355 9.105 1.400 ;
        RECT 3.670 1.215 3.960 1.260 ;
        RECT 5.060 1.215 5.350 1.260 ;
        RECT 3.670 1.075 5.350 1.215 ;
        RECT 3.670 1.030 3.960 1.075 ;
        RECT 5.060 1.030 5.350 1.075 ;
        RECT 6.350 1.215 6.640 1.260 ;
        RECT 7.650 1.215 7.940 1.260 ;
        RECT 6.350 1.075 7.940 1.215 ;
        RECT 6.350 1.030 6.640 1.075 ;
        RECT 7.650 1.030 7.940 1.075 ;
        RECT 0.885 0.890 1.175 0.935 ;
        RECT 4.100 0.890 4.390 0.935 ;
        RECT 5.920 0.890 6.210 0.935 ;
        RECT 0.885 0.750 6.210 0.890 ;
        RECT 0.885 0.705 1.175 0.750 ;
        RECT 4.100 0.705 4.390 0.750 ;
        RECT 5.920 0.705 6.210 0.750 ;
        RECT 1.915 0.565 2.205 0.610 ;
        RECT 3.330 0.565 3.620 0.610 ;
        RECT 6.690 0.565 6.980 0.610 ;
        RECT 1.915 0.425 6.980 0.565 ;
        RECT 1.915 0.380 2.205 0.425 ;
        RECT 3.330 0.380 3.620 0.425 ;
        RECT 6.690 0.380 6.980 0.425 ;
  END
END zedet_sc_hd__dff_ms_1
END LIBRARY

