VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zedet_sc_hd__detff_c2mos_1
  CLASS CORE ;
  FOREIGN zedet_sc_hd__detff_c2mos_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.560 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.175500 ;
    PORT
      LAYER li1 ;
        RECT 1.250 1.275 1.420 1.355 ;
        RECT 1.065 1.105 1.420 1.275 ;
        RECT 1.250 1.025 1.420 1.105 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.162000 ;
    PORT
      LAYER li1 ;
        RECT 2.325 1.275 2.495 1.355 ;
        RECT 1.985 1.105 2.495 1.275 ;
        RECT 2.325 1.025 2.495 1.105 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.925 0.085 1.095 0.595 ;
        RECT 2.110 0.085 2.280 0.595 ;
        RECT 3.740 0.085 3.910 0.595 ;
        RECT 6.430 0.085 6.600 0.595 ;
        RECT 7.925 0.085 8.095 0.595 ;
        RECT 10.505 0.085 10.675 0.595 ;
        RECT 11.875 0.085 12.045 0.595 ;
        RECT 14.305 0.085 14.475 0.595 ;
        RECT 15.490 0.085 15.660 0.595 ;
        RECT 0.000 -0.085 16.560 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 16.560 0.240 ;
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
        RECT -0.190 1.305 16.750 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 16.560 2.805 ;
        RECT 0.925 2.135 1.095 2.635 ;
        RECT 2.110 2.135 2.280 2.635 ;
        RECT 3.740 2.135 3.910 2.635 ;
        RECT 6.430 2.135 6.600 2.635 ;
        RECT 7.925 2.135 8.095 2.635 ;
        RECT 10.505 2.135 10.675 2.635 ;
        RECT 11.875 2.135 12.045 2.635 ;
        RECT 14.305 2.135 14.475 2.635 ;
        RECT 15.490 2.135 15.660 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 16.560 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.356850 ;
    PORT
      LAYER li1 ;
        RECT 16.045 1.275 16.215 2.465 ;
        RECT 16.045 1.105 16.415 1.275 ;
        RECT 16.045 0.265 16.215 1.105 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.175 0.265 0.345 2.465 ;
        RECT 0.605 1.350 0.775 1.880 ;
        RECT 1.590 0.265 1.760 2.465 ;
        RECT 2.665 0.265 2.835 2.465 ;
        RECT 3.185 1.895 3.355 2.465 ;
        RECT 4.005 1.895 4.175 1.910 ;
        RECT 3.185 1.725 4.235 1.895 ;
        RECT 3.185 0.265 3.355 1.725 ;
        RECT 4.005 1.580 4.175 1.725 ;
        RECT 4.485 1.580 4.655 1.910 ;
        RECT 3.525 1.225 3.695 1.555 ;
        RECT 4.485 0.705 4.655 1.035 ;
        RECT 4.915 0.265 5.085 2.465 ;
        RECT 5.735 1.165 5.905 2.205 ;
        RECT 5.255 0.410 5.425 1.035 ;
        RECT 6.215 0.980 6.385 1.310 ;
        RECT 7.065 0.410 7.235 1.035 ;
        RECT 7.405 0.265 7.575 1.555 ;
        RECT 8.140 1.305 8.310 1.635 ;
        RECT 8.620 1.540 8.790 2.205 ;
        RECT 9.040 0.410 9.210 1.095 ;
        RECT 9.380 0.265 9.550 2.465 ;
        RECT 9.810 1.540 9.980 2.205 ;
        RECT 11.240 1.955 11.410 2.285 ;
        RECT 10.290 1.305 10.460 1.635 ;
        RECT 9.810 0.410 9.980 1.095 ;
        RECT 11.025 0.265 11.195 1.555 ;
        RECT 11.660 0.980 11.830 1.310 ;
        RECT 12.510 1.165 12.680 2.205 ;
        RECT 12.990 0.410 13.160 1.035 ;
        RECT 13.330 0.265 13.500 2.465 ;
        RECT 13.670 1.580 13.840 2.205 ;
        RECT 14.150 1.895 14.320 1.910 ;
        RECT 14.970 1.895 15.140 2.465 ;
        RECT 14.090 1.725 15.140 1.895 ;
        RECT 14.150 1.580 14.320 1.725 ;
        RECT 14.630 1.225 14.800 1.555 ;
        RECT 13.670 0.410 13.840 1.035 ;
        RECT 14.970 0.265 15.140 1.725 ;
        RECT 15.705 1.445 15.875 1.880 ;
      LAYER met1 ;
        RECT 0.115 2.190 0.405 2.235 ;
        RECT 5.675 2.190 5.965 2.235 ;
        RECT 8.560 2.190 8.850 2.235 ;
        RECT 9.750 2.190 10.040 2.235 ;
        RECT 11.180 2.190 11.470 2.235 ;
        RECT 12.450 2.190 12.740 2.235 ;
        RECT 13.610 2.190 13.900 2.235 ;
        RECT 0.115 2.050 13.900 2.190 ;
        RECT 0.115 2.005 0.405 2.050 ;
        RECT 5.675 2.005 5.965 2.050 ;
        RECT 8.560 2.005 8.850 2.050 ;
        RECT 9.750 2.005 10.040 2.050 ;
        RECT 11.180 2.005 11.470 2.050 ;
        RECT 12.450 2.005 12.740 2.050 ;
        RECT 13.610 2.005 13.900 2.050 ;
        RECT 0.545 1.865 0.835 1.910 ;
        RECT 1.530 1.865 1.820 1.910 ;
        RECT 4.425 1.865 4.715 1.910 ;
        RECT 0.545 1.725 4.715 1.865 ;
        RECT 0.545 1.680 0.835 1.725 ;
        RECT 1.530 1.680 1.820 1.725 ;
        RECT 4.425 1.680 4.715 1.725 ;
        RECT 9.320 1.865 9.610 1.910 ;
        RECT 15.645 1.865 15.935 1.910 ;
        RECT 9.320 1.725 15.935 1.865 ;
        RECT 9.320 1.680 9.610 1.725 ;
        RECT 15.645 1.680 15.935 1.725 ;
        RECT 3.465 1.540 3.755 1.585 ;
        RECT 4.855 1.540 5.145 1.585 ;
        RECT 7.345 1.540 7.635 1.585 ;
        RECT 8.080 1.540 8.370 1.585 ;
        RECT 3.465 1.400 8.370 1.540 ;
        RECT 3.465 1.355 3.755 1.400 ;
        RECT 4.855 1.355 5.145 1.400 ;
        RECT 7.345 1.355 7.635 1.400 ;
        RECT 8.080 1.355 8.370 1.400 ;
        RECT 10.230 1.540 10.520 1.585 ;
        RECT 10.965 1.540 11.255 1.585 ;
        RECT 13.270 1.540 13.560 1.585 ;
        RECT 14.570 1.540 14.860 1.585 ;
        RECT 10.230 1.400 14.860 1.540 ;
        RECT 10.230 1.355 10.520 1.400 ;
        RECT 10.965 1.355 11.255 1.400 ;
        RECT 13.270 1.355 13.560 1.400 ;
        RECT 14.570 1.355 14.860 1.400 ;
        RECT 2.605 1.215 2.895 1.260 ;
        RECT 6.155 1.215 6.445 1.260 ;
        RECT 11.600 1.215 11.890 1.260 ;
        RECT 2.605 1.075 11.890 1.215 ;
        RECT 2.605 1.030 2.895 1.075 ;
        RECT 6.155 1.030 6.445 1.075 ;
        RECT 11.600 1.030 11.890 1.075 ;
        RECT 0.115 0.890 0.405 0.935 ;
        RECT 4.425 0.890 4.715 0.935 ;
        RECT 0.115 0.750 4.715 0.890 ;
        RECT 0.115 0.705 0.405 0.750 ;
        RECT 4.425 0.705 4.715 0.750 ;
        RECT 1.530 0.565 1.820 0.610 ;
        RECT 5.195 0.565 5.485 0.610 ;
        RECT 7.005 0.565 7.295 0.610 ;
        RECT 8.980 0.565 9.270 0.610 ;
        RECT 9.750 0.565 10.040 0.610 ;
        RECT 12.930 0.565 13.220 0.610 ;
        RECT 13.610 0.565 13.900 0.610 ;
        RECT 1.530 0.425 13.900 0.565 ;
        RECT 1.530 0.380 1.820 0.425 ;
        RECT 5.195 0.380 5.485 0.425 ;
        RECT 7.005 0.380 7.295 0.425 ;
        RECT 8.980 0.380 9.270 0.425 ;
        RECT 9.750 0.380 10.040 0.425 ;
        RECT 12.930 0.380 13.220 0.425 ;
        RECT 13.610 0.380 13.900 0.425 ;
  END
END zedet_sc_hd__detff_c2mos_1
END LIBRARY

