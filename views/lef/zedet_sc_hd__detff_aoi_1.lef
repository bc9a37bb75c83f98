VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zedet_sc_hd__detff_aoi_1
  CLASS CORE ;
  FOREIGN zedet_sc_hd__detff_aoi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 21.160 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.180750 ;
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
    ANTENNAGATEAREA 0.159000 ;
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
        RECT 4.410 0.085 4.580 0.595 ;
        RECT 6.365 0.085 6.535 0.595 ;
        RECT 9.050 0.085 9.220 0.595 ;
        RECT 10.895 0.085 11.065 0.595 ;
        RECT 13.420 0.085 13.590 0.595 ;
        RECT 16.160 0.085 16.330 0.595 ;
        RECT 16.680 0.085 16.850 0.595 ;
        RECT 19.005 0.085 19.175 0.595 ;
        RECT 19.525 0.085 19.695 0.595 ;
        RECT 20.635 0.085 20.805 0.595 ;
        RECT 0.000 -0.085 21.160 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 21.160 0.240 ;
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
        RECT -0.190 1.305 21.350 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 21.160 2.805 ;
        RECT 0.925 2.135 1.095 2.635 ;
        RECT 2.110 2.135 2.280 2.635 ;
        RECT 4.410 2.135 4.580 2.635 ;
        RECT 6.365 2.135 6.535 2.635 ;
        RECT 9.480 2.135 9.650 2.635 ;
        RECT 10.895 2.135 11.065 2.635 ;
        RECT 11.575 2.135 11.745 2.635 ;
        RECT 12.900 2.135 13.070 2.635 ;
        RECT 13.420 1.795 13.590 2.635 ;
        RECT 14.960 1.795 15.130 2.635 ;
        RECT 16.160 1.795 16.330 2.635 ;
        RECT 19.525 1.795 19.695 2.635 ;
        RECT 20.635 1.795 20.805 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 21.160 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.652050 ;
    PORT
      LAYER li1 ;
        RECT 20.205 1.275 20.375 2.465 ;
        RECT 20.205 1.105 20.555 1.275 ;
        RECT 20.205 0.265 20.375 1.105 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.175 0.265 0.345 2.465 ;
        RECT 0.605 1.580 0.775 1.910 ;
        RECT 1.590 0.265 1.760 2.465 ;
        RECT 2.665 0.265 2.835 2.465 ;
        RECT 3.005 1.400 3.175 2.205 ;
        RECT 3.005 0.410 3.175 1.135 ;
        RECT 3.345 0.265 3.515 2.465 ;
        RECT 4.255 1.895 4.425 1.910 ;
        RECT 5.165 1.895 5.335 2.465 ;
        RECT 3.775 1.540 3.945 1.880 ;
        RECT 4.195 1.725 5.335 1.895 ;
        RECT 4.255 1.580 4.425 1.725 ;
        RECT 4.735 1.225 4.905 1.555 ;
        RECT 3.775 0.735 3.945 1.095 ;
        RECT 5.165 0.265 5.335 1.725 ;
        RECT 5.685 1.375 5.855 2.465 ;
        RECT 7.000 1.540 7.170 2.205 ;
        RECT 6.520 1.375 6.690 1.455 ;
        RECT 5.685 1.205 6.750 1.375 ;
        RECT 5.685 0.265 5.855 1.205 ;
        RECT 6.520 1.125 6.690 1.205 ;
        RECT 6.025 0.705 6.195 1.035 ;
        RECT 7.000 0.410 7.170 1.095 ;
        RECT 7.430 0.265 7.600 2.465 ;
        RECT 7.770 1.540 7.940 2.205 ;
        RECT 8.190 0.410 8.360 1.095 ;
        RECT 8.530 0.265 8.700 2.465 ;
        RECT 9.265 0.980 9.435 1.310 ;
        RECT 9.480 0.265 9.650 0.595 ;
        RECT 9.820 0.410 9.990 1.035 ;
        RECT 10.250 0.265 10.420 2.465 ;
        RECT 11.915 1.445 12.085 2.205 ;
        RECT 10.680 0.980 10.850 1.310 ;
        RECT 11.235 0.705 11.405 1.035 ;
        RECT 11.575 0.265 11.745 0.595 ;
        RECT 12.255 0.265 12.425 2.465 ;
        RECT 13.760 1.260 13.930 1.880 ;
        RECT 14.190 1.795 14.360 2.465 ;
        RECT 15.390 1.795 15.560 2.465 ;
        RECT 15.820 1.260 15.990 1.880 ;
        RECT 16.680 1.710 16.850 2.465 ;
        RECT 17.325 1.795 17.495 2.465 ;
        RECT 17.110 1.260 17.280 1.590 ;
        RECT 12.685 0.705 12.855 1.035 ;
        RECT 14.530 0.735 14.700 1.155 ;
        RECT 17.590 0.980 17.760 1.310 ;
        RECT 14.190 0.265 14.360 0.595 ;
        RECT 14.960 0.265 15.130 0.595 ;
        RECT 15.390 0.265 15.560 0.595 ;
        RECT 17.325 0.265 17.495 0.595 ;
        RECT 17.930 0.265 18.100 2.465 ;
        RECT 18.360 1.795 18.530 2.465 ;
        RECT 19.005 1.710 19.175 2.465 ;
        RECT 18.575 1.260 18.745 1.590 ;
        RECT 18.360 0.265 18.530 0.595 ;
        RECT 19.865 0.410 20.035 1.310 ;
      LAYER met1 ;
        RECT 0.115 2.190 0.405 2.235 ;
        RECT 2.945 2.190 3.235 2.235 ;
        RECT 6.940 2.190 7.230 2.235 ;
        RECT 7.710 2.190 8.000 2.235 ;
        RECT 11.855 2.190 12.145 2.235 ;
        RECT 0.115 2.050 12.145 2.190 ;
        RECT 0.115 2.005 0.405 2.050 ;
        RECT 2.945 2.005 3.235 2.050 ;
        RECT 6.940 2.005 7.230 2.050 ;
        RECT 7.710 2.005 8.000 2.050 ;
        RECT 11.855 2.005 12.145 2.050 ;
        RECT 14.130 2.190 14.420 2.235 ;
        RECT 15.330 2.190 15.620 2.235 ;
        RECT 17.265 2.190 17.555 2.235 ;
        RECT 18.300 2.190 18.590 2.235 ;
        RECT 14.130 2.050 18.590 2.190 ;
        RECT 14.130 2.005 14.420 2.050 ;
        RECT 15.330 2.005 15.620 2.050 ;
        RECT 17.265 2.005 17.555 2.050 ;
        RECT 18.300 2.005 18.590 2.050 ;
        RECT 0.545 1.865 0.835 1.910 ;
        RECT 1.530 1.865 1.820 1.910 ;
        RECT 3.715 1.865 4.005 1.910 ;
        RECT 0.545 1.725 4.005 1.865 ;
        RECT 0.545 1.680 0.835 1.725 ;
        RECT 1.530 1.680 1.820 1.725 ;
        RECT 3.715 1.680 4.005 1.725 ;
        RECT 5.105 1.865 5.395 1.910 ;
        RECT 13.700 1.865 13.990 1.910 ;
        RECT 15.760 1.865 16.050 1.910 ;
        RECT 5.105 1.725 16.050 1.865 ;
        RECT 5.105 1.680 5.395 1.725 ;
        RECT 13.700 1.680 13.990 1.725 ;
        RECT 15.760 1.680 16.050 1.725 ;
        RECT 16.620 1.865 16.910 1.910 ;
        RECT 17.870 1.865 18.160 1.910 ;
        RECT 18.945 1.865 19.235 1.910 ;
        RECT 16.620 1.725 19.235 1.865 ;
        RECT 16.620 1.680 16.910 1.725 ;
        RECT 17.870 1.680 18.160 1.725 ;
        RECT 18.945 1.680 19.235 1.725 ;
        RECT 3.285 1.540 3.575 1.585 ;
        RECT 4.675 1.540 4.965 1.585 ;
        RECT 3.285 1.400 4.965 1.540 ;
        RECT 3.285 1.355 3.575 1.400 ;
        RECT 4.675 1.355 4.965 1.400 ;
        RECT 5.625 1.540 5.915 1.585 ;
        RECT 17.050 1.540 17.340 1.585 ;
        RECT 18.515 1.540 18.805 1.585 ;
        RECT 5.625 1.400 18.805 1.540 ;
        RECT 5.625 1.355 5.915 1.400 ;
        RECT 17.050 1.355 17.340 1.400 ;
        RECT 18.515 1.355 18.805 1.400 ;
        RECT 2.605 1.215 2.895 1.260 ;
        RECT 8.470 1.215 8.760 1.260 ;
        RECT 2.605 1.075 8.760 1.215 ;
        RECT 2.605 1.030 2.895 1.075 ;
        RECT 8.470 1.030 8.760 1.075 ;
        RECT 9.205 1.215 9.495 1.260 ;
        RECT 10.620 1.215 10.910 1.260 ;
        RECT 12.195 1.215 12.485 1.260 ;
        RECT 17.530 1.215 17.820 1.260 ;
        RECT 9.205 1.075 17.820 1.215 ;
        RECT 9.205 1.030 9.495 1.075 ;
        RECT 10.620 1.030 10.910 1.075 ;
        RECT 12.195 1.030 12.485 1.075 ;
        RECT 17.530 1.030 17.820 1.075 ;
        RECT 0.115 0.890 0.405 0.935 ;
        RECT 3.715 0.890 4.005 0.935 ;
        RECT 0.115 0.750 4.005 0.890 ;
        RECT 0.115 0.705 0.405 0.750 ;
        RECT 3.715 0.705 4.005 0.750 ;
        RECT 5.965 0.890 6.255 0.935 ;
        RECT 7.370 0.890 7.660 0.935 ;
        RECT 5.965 0.750 7.660 0.890 ;
        RECT 5.965 0.705 6.255 0.750 ;
        RECT 7.370 0.705 7.660 0.750 ;
        RECT 10.190 0.890 10.480 0.935 ;
        RECT 11.175 0.890 11.465 0.935 ;
        RECT 12.625 0.890 12.915 0.935 ;
        RECT 14.470 0.890 14.760 0.935 ;
        RECT 10.190 0.750 14.760 0.890 ;
        RECT 10.190 0.705 10.480 0.750 ;
        RECT 11.175 0.705 11.465 0.750 ;
        RECT 12.625 0.705 12.915 0.750 ;
        RECT 14.470 0.705 14.760 0.750 ;
        RECT 1.530 0.565 1.820 0.610 ;
        RECT 2.945 0.565 3.235 0.610 ;
        RECT 6.940 0.565 7.230 0.610 ;
        RECT 8.130 0.565 8.420 0.610 ;
        RECT 9.760 0.565 10.050 0.610 ;
        RECT 1.530 0.425 10.050 0.565 ;
        RECT 1.530 0.380 1.820 0.425 ;
        RECT 2.945 0.380 3.235 0.425 ;
        RECT 6.940 0.380 7.230 0.425 ;
        RECT 8.130 0.380 8.420 0.425 ;
        RECT 9.760 0.380 10.050 0.425 ;
        RECT 14.900 0.565 15.190 0.610 ;
        RECT 17.870 0.565 18.160 0.610 ;
        RECT 19.805 0.565 20.095 0.610 ;
        RECT 14.900 0.425 20.095 0.565 ;
        RECT 14.900 0.380 15.190 0.425 ;
        RECT 17.870 0.380 18.160 0.425 ;
        RECT 19.805 0.380 20.095 0.425 ;
  END
END zedet_sc_hd__detff_aoi_1
END LIBRARY

