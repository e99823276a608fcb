VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ivrclk_hold_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ivrclk_hold_1 0 0 ;
  SIZE 6.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.890 1.325 1.150 1.675 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.480 0.940 5.740 1.200 ;
        RECT 5.480 2.200 5.740 2.460 ;
        RECT 5.530 1.200 5.690 2.200 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.240 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.240 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 0.620 0.640 0.880 ;
      RECT 0.380 2.900 0.640 3.160 ;
      RECT 0.430 0.880 0.590 2.440 ;
      RECT 0.430 2.440 1.910 2.600 ;
      RECT 0.430 2.600 0.590 2.900 ;
      RECT 1.230 0.500 1.490 0.760 ;
      RECT 1.230 3.020 1.490 3.280 ;
      RECT 1.280 0.220 1.440 0.500 ;
      RECT 1.280 3.280 1.440 3.560 ;
      RECT 1.910 2.390 2.170 2.650 ;
      RECT 2.420 0.500 2.680 0.760 ;
      RECT 2.420 3.020 2.680 3.280 ;
      RECT 2.470 0.760 2.630 2.780 ;
      RECT 2.470 2.780 2.930 2.940 ;
      RECT 2.470 2.940 2.680 3.020 ;
      RECT 2.930 2.730 3.190 2.990 ;
      RECT 3.440 0.500 3.700 0.760 ;
      RECT 3.440 3.020 3.700 3.280 ;
      RECT 3.490 0.760 3.650 1.420 ;
      RECT 3.490 1.420 4.970 1.580 ;
      RECT 3.490 1.580 3.650 3.020 ;
      RECT 4.460 0.500 4.720 0.760 ;
      RECT 4.460 3.020 4.720 3.280 ;
      RECT 4.510 0.220 4.670 0.500 ;
      RECT 4.510 3.280 4.670 3.560 ;
      RECT 4.970 1.370 5.230 1.630 ;
  END
END ivrclk_hold_1

END LIBRARY
