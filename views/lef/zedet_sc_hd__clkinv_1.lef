VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zedet_sc_hd__clkinv_1
  CLASS CORE ;
  FOREIGN zedet_sc_hd__clkinv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.025 0.775 1.355 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.054000 ;
    PORT
      LAYER li1 ;
        RECT 1.295 0.935 1.465 1.035 ;
        RECT 1.065 0.765 1.465 0.935 ;
        RECT 1.295 0.705 1.465 0.765 ;
    END
  END CLK
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.785 1.465 1.955 ;
        RECT 1.295 1.580 1.465 1.785 ;
    END
  END CLK_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.260 0.085 0.430 0.595 ;
        RECT 0.000 -0.085 2.300 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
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
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.260 2.135 0.430 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.308100 ;
    PORT
      LAYER li1 ;
        RECT 1.640 1.275 1.810 2.465 ;
        RECT 1.640 1.105 2.155 1.275 ;
        RECT 1.640 0.265 1.810 1.105 ;
    END
  END Y
END zedet_sc_hd__clkinv_1
END LIBRARY

