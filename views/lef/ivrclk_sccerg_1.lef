VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ivrclk_sccerg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ivrclk_sccerg_1 0 0 ;
  SIZE 21.120 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 3.575 0.870 4.075 1.200 ;
    END
  END CLK
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.955 1.380 2.455 1.880 ;
    END
  END EN
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.945 1.380 1.335 1.880 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.360 2.250 19.660 2.900 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 21.120 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 21.120 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 0.550 0.430 0.760 ;
      RECT 0.125 0.760 0.285 3.170 ;
      RECT 0.125 3.170 1.320 3.330 ;
      RECT 0.270 0.500 0.430 0.550 ;
      RECT 0.475 2.060 1.785 2.220 ;
      RECT 0.810 0.220 0.970 0.760 ;
      RECT 0.810 2.400 0.970 2.980 ;
      RECT 0.970 2.400 2.325 2.560 ;
      RECT 1.320 0.560 1.480 1.200 ;
      RECT 1.320 3.020 1.480 3.330 ;
      RECT 1.480 1.040 2.325 1.200 ;
      RECT 1.525 1.380 1.955 1.540 ;
      RECT 1.830 0.220 1.990 0.760 ;
      RECT 1.830 2.960 1.990 3.560 ;
      RECT 2.065 2.060 6.490 2.220 ;
      RECT 2.455 1.380 7.290 1.540 ;
      RECT 2.520 0.500 2.680 1.040 ;
      RECT 2.520 1.040 2.810 1.200 ;
      RECT 2.520 2.400 6.110 2.560 ;
      RECT 2.520 2.560 2.680 3.220 ;
      RECT 3.240 0.220 3.400 0.760 ;
      RECT 3.240 3.020 3.400 3.560 ;
      RECT 3.695 1.720 6.950 1.880 ;
      RECT 4.680 0.500 4.840 1.200 ;
      RECT 4.840 1.040 7.630 1.200 ;
      RECT 5.190 0.220 5.350 0.760 ;
      RECT 5.320 3.020 5.480 3.230 ;
      RECT 5.320 3.230 5.480 3.280 ;
      RECT 5.480 3.070 5.770 3.230 ;
      RECT 5.770 3.070 5.930 3.280 ;
      RECT 5.930 3.120 10.125 3.280 ;
      RECT 6.110 2.400 6.270 2.600 ;
      RECT 6.230 2.780 8.625 2.940 ;
      RECT 6.270 2.440 11.935 2.600 ;
      RECT 6.790 1.880 6.950 2.260 ;
      RECT 6.950 2.100 12.415 2.260 ;
      RECT 7.130 1.540 7.290 1.920 ;
      RECT 7.290 1.760 12.925 1.920 ;
      RECT 7.470 1.200 7.630 1.580 ;
      RECT 7.630 1.420 10.125 1.580 ;
      RECT 8.160 0.920 8.320 0.970 ;
      RECT 8.160 0.970 9.660 1.130 ;
      RECT 8.160 1.130 8.320 1.180 ;
      RECT 9.150 0.220 9.310 0.760 ;
      RECT 9.660 0.920 9.820 1.180 ;
      RECT 9.865 2.780 13.435 2.940 ;
      RECT 10.470 0.920 10.630 1.420 ;
      RECT 10.470 1.420 17.430 1.580 ;
      RECT 10.990 0.920 11.150 0.970 ;
      RECT 10.990 0.970 12.970 1.130 ;
      RECT 10.990 1.130 11.150 1.180 ;
      RECT 11.195 3.120 13.850 3.280 ;
      RECT 12.460 0.220 12.620 0.760 ;
      RECT 12.970 0.920 13.130 1.180 ;
      RECT 13.480 0.920 13.640 1.180 ;
      RECT 13.640 0.970 16.835 1.130 ;
      RECT 13.850 2.100 17.090 2.260 ;
      RECT 13.850 2.260 14.010 3.280 ;
      RECT 14.400 2.520 16.835 2.680 ;
      RECT 14.400 2.680 14.560 3.280 ;
      RECT 14.910 3.020 15.070 3.560 ;
      RECT 15.850 2.680 16.010 3.280 ;
      RECT 16.370 2.960 16.530 3.560 ;
      RECT 17.090 2.050 17.250 2.310 ;
      RECT 17.430 0.500 17.590 3.280 ;
      RECT 17.590 1.420 19.250 1.580 ;
      RECT 18.370 0.220 18.530 0.760 ;
      RECT 18.370 3.020 18.530 3.560 ;
      RECT 19.430 0.500 19.590 2.250 ;
      RECT 19.770 1.820 19.930 1.870 ;
      RECT 19.770 1.870 20.460 2.030 ;
      RECT 19.770 2.030 19.930 2.080 ;
      RECT 19.950 0.220 20.110 0.760 ;
      RECT 19.950 2.960 20.110 3.560 ;
      RECT 20.460 0.500 20.620 3.220 ;
  END
END ivrclk_sccerg_1

END LIBRARY
