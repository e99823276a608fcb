VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ivrclk_hold_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ivrclk_hold_2 0 0 ;
  SIZE 7.200 BY 3.780 ;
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
        RECT 0.000 3.560 7.200 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.200 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 0.620 0.640 0.880 ;
      RECT 0.380 2.900 0.640 3.160 ;
      RECT 0.430 0.880 0.590 2.250 ;
      RECT 0.430 2.250 1.910 2.410 ;
      RECT 0.430 2.410 0.590 2.900 ;
      RECT 1.230 0.500 1.490 0.760 ;
      RECT 1.230 3.020 1.490 3.070 ;
      RECT 1.230 3.070 1.490 3.280 ;
      RECT 1.280 0.220 1.440 0.500 ;
      RECT 1.280 3.280 1.440 3.560 ;
      RECT 1.490 3.070 2.980 3.230 ;
      RECT 1.910 2.200 2.170 2.460 ;
      RECT 2.420 0.600 2.680 0.860 ;
      RECT 2.420 2.620 2.680 2.880 ;
      RECT 2.470 0.860 2.680 0.990 ;
      RECT 2.470 0.990 3.950 1.150 ;
      RECT 2.470 1.150 2.630 2.620 ;
      RECT 2.930 0.220 3.190 0.610 ;
      RECT 2.930 1.370 3.190 1.420 ;
      RECT 2.930 1.420 3.190 1.630 ;
      RECT 2.980 2.250 4.460 2.410 ;
      RECT 2.980 2.410 3.140 3.230 ;
      RECT 3.190 1.420 4.510 1.580 ;
      RECT 3.440 0.500 3.700 0.710 ;
      RECT 3.440 0.710 3.700 0.760 ;
      RECT 3.440 2.720 3.700 2.770 ;
      RECT 3.440 2.770 3.700 2.980 ;
      RECT 3.700 0.550 5.020 0.710 ;
      RECT 3.700 2.770 5.020 2.930 ;
      RECT 3.950 0.940 4.210 1.200 ;
      RECT 4.460 0.940 4.720 1.200 ;
      RECT 4.460 2.200 4.720 2.460 ;
      RECT 4.510 1.200 4.670 1.580 ;
      RECT 4.970 1.370 5.230 1.630 ;
      RECT 5.020 0.550 5.180 1.370 ;
      RECT 5.020 1.630 5.180 2.930 ;
      RECT 6.330 0.500 6.590 0.760 ;
      RECT 6.330 3.020 6.590 3.280 ;
      RECT 6.380 0.220 6.540 0.500 ;
      RECT 6.380 3.280 6.540 3.560 ;
  END
END ivrclk_hold_2

END LIBRARY
