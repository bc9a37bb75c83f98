VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zedet_sc_hd__detff_tg_1
  CLASS CORE ;
  FOREIGN zedet_sc_hd__detff_tg_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.880 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.180750 ;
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
        RECT 7.590 0.085 7.760 0.595 ;
        RECT 11.025 0.085 11.195 0.595 ;
        RECT 12.120 0.085 12.290 0.595 ;
        RECT 0.000 -0.085 12.880 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 12.880 0.240 ;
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
        RECT -0.190 1.305 13.070 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 12.880 2.805 ;
        RECT 0.175 1.795 0.345 2.635 ;
        RECT 1.375 1.795 1.545 2.635 ;
        RECT 2.495 2.135 2.665 2.635 ;
        RECT 4.795 2.135 4.965 2.635 ;
        RECT 7.590 2.135 7.760 2.635 ;
        RECT 11.025 2.135 11.195 2.635 ;
        RECT 12.120 1.795 12.290 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 12.880 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.518400 ;
    PORT
      LAYER li1 ;
        RECT 11.690 1.275 11.860 2.465 ;
        RECT 11.690 1.105 12.275 1.275 ;
        RECT 11.690 0.265 11.860 1.105 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.515 1.070 0.685 1.880 ;
        RECT 0.945 0.265 1.115 2.465 ;
        RECT 1.975 0.265 2.145 2.465 ;
        RECT 3.050 0.265 3.220 2.465 ;
        RECT 3.390 1.400 3.560 2.205 ;
        RECT 3.390 0.410 3.560 1.135 ;
        RECT 3.730 0.265 3.900 2.465 ;
        RECT 5.460 1.895 5.630 2.465 ;
        RECT 4.160 1.540 4.330 1.880 ;
        RECT 4.580 1.725 5.630 1.895 ;
        RECT 4.640 1.450 4.810 1.725 ;
        RECT 5.120 1.225 5.290 1.555 ;
        RECT 4.160 0.735 4.330 1.095 ;
        RECT 5.460 0.265 5.630 1.725 ;
        RECT 5.800 1.450 5.970 1.880 ;
        RECT 5.800 0.735 5.970 1.095 ;
        RECT 6.230 0.265 6.400 2.465 ;
        RECT 6.570 1.450 6.740 2.205 ;
        RECT 6.910 1.435 7.080 2.465 ;
        RECT 8.225 1.540 8.395 2.205 ;
        RECT 7.745 1.435 7.915 1.515 ;
        RECT 6.910 1.265 7.975 1.435 ;
        RECT 6.570 0.410 6.740 1.095 ;
        RECT 6.910 0.265 7.080 1.265 ;
        RECT 7.745 1.185 7.915 1.265 ;
        RECT 7.250 0.735 7.420 1.095 ;
        RECT 8.225 0.410 8.395 1.095 ;
        RECT 8.655 0.265 8.825 2.465 ;
        RECT 8.995 1.540 9.165 2.205 ;
        RECT 9.415 0.410 9.585 1.095 ;
        RECT 9.755 0.265 9.925 2.465 ;
        RECT 10.275 0.265 10.445 2.465 ;
        RECT 10.705 1.305 10.875 1.635 ;
        RECT 11.350 1.225 11.520 1.880 ;
      LAYER met1 ;
        RECT 0.885 2.190 1.175 2.235 ;
        RECT 3.330 2.190 3.620 2.235 ;
        RECT 6.510 2.190 6.800 2.235 ;
        RECT 8.165 2.190 8.455 2.235 ;
        RECT 8.935 2.190 9.225 2.235 ;
        RECT 0.885 2.050 9.225 2.190 ;
        RECT 0.885 2.005 1.175 2.050 ;
        RECT 3.330 2.005 3.620 2.050 ;
        RECT 6.510 2.005 6.800 2.050 ;
        RECT 8.165 2.005 8.455 2.050 ;
        RECT 8.935 2.005 9.225 2.050 ;
        RECT 0.455 1.865 0.745 1.910 ;
        RECT 1.915 1.865 2.205 1.910 ;
        RECT 4.100 1.865 4.390 1.910 ;
        RECT 5.740 1.865 6.030 1.910 ;
        RECT 0.455 1.725 6.030 1.865 ;
        RECT 0.455 1.680 0.745 1.725 ;
        RECT 1.915 1.680 2.205 1.725 ;
        RECT 4.100 1.680 4.390 1.725 ;
        RECT 5.740 1.680 6.030 1.725 ;
        RECT 10.215 1.865 10.505 1.910 ;
        RECT 11.290 1.865 11.580 1.910 ;
        RECT 10.215 1.725 11.580 1.865 ;
        RECT 10.215 1.680 10.505 1.725 ;
        RECT 11.290 1.680 11.580 1.725 ;
        RECT 3.670 1.540 3.960 1.585 ;
        RECT 5.060 1.540 5.350 1.585 ;
        RECT 3.670 1.400 5.350 1.540 ;
        RECT 3.670 1.355 3.960 1.400 ;
        RECT 5.060 1.355 5.350 1.400 ;
        RECT 6.170 1.540 6.460 1.585 ;
        RECT 10.645 1.540 10.935 1.585 ;
        RECT 6.170 1.400 10.935 1.540 ;
        RECT 6.170 1.355 6.460 1.400 ;
        RECT 10.645 1.355 10.935 1.400 ;
        RECT 2.990 1.215 3.280 1.260 ;
        RECT 9.695 1.215 9.985 1.260 ;
        RECT 2.990 1.075 9.985 1.215 ;
        RECT 2.990 1.030 3.280 1.075 ;
        RECT 9.695 1.030 9.985 1.075 ;
        RECT 0.885 0.890 1.175 0.935 ;
        RECT 4.100 0.890 4.390 0.935 ;
        RECT 5.740 0.890 6.030 0.935 ;
        RECT 0.885 0.750 6.030 0.890 ;
        RECT 0.885 0.705 1.175 0.750 ;
        RECT 4.100 0.705 4.390 0.750 ;
        RECT 5.740 0.705 6.030 0.750 ;
        RECT 7.190 0.890 7.480 0.935 ;
        RECT 8.595 0.890 8.885 0.935 ;
        RECT 7.190 0.750 8.885 0.890 ;
        RECT 7.190 0.705 7.480 0.750 ;
        RECT 8.595 0.705 8.885 0.750 ;
        RECT 1.915 0.565 2.205 0.610 ;
        RECT 3.330 0.565 3.620 0.610 ;
        RECT 6.510 0.565 6.800 0.610 ;
        RECT 8.165 0.565 8.455 0.610 ;
        RECT 9.355 0.565 9.645 0.610 ;
        RECT 1.915 0.425 9.645 0.565 ;
        RECT 1.915 0.380 2.205 0.425 ;
        RECT 3.330 0.380 3.620 0.425 ;
        RECT 6.510 0.380 6.800 0.425 ;
        RECT 8.165 0.380 8.455 0.425 ;
        RECT 9.355 0.380 9.645 0.425 ;
  END
END zedet_sc_hd__detff_tg_1
END LIBRARY

