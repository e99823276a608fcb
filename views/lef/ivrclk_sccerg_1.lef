VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ivrclk_sccerg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ivrclk_sccerg_1 0 0 ;
  SIZE 20.640 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 2.945 0.870 3.445 1.200 ;
    END
  END CLK
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.380 2.565 1.880 ;
    END
  END EN
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 1.380 1.395 1.880 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.730 2.250 19.030 2.900 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 20.640 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 20.640 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 0.500 0.340 2.220 ;
      RECT 0.180 2.220 0.340 3.220 ;
      RECT 0.340 2.060 5.820 2.220 ;
      RECT 0.535 1.040 1.380 1.200 ;
      RECT 0.535 2.400 5.480 2.560 ;
      RECT 0.870 0.220 1.030 0.760 ;
      RECT 0.870 2.960 1.030 3.560 ;
      RECT 1.380 0.560 1.540 1.200 ;
      RECT 1.585 1.380 2.015 1.540 ;
      RECT 1.890 0.220 2.050 0.820 ;
      RECT 1.890 2.560 2.050 3.130 ;
      RECT 2.565 1.380 6.660 1.540 ;
      RECT 2.610 0.220 2.770 0.760 ;
      RECT 2.610 3.020 2.770 3.560 ;
      RECT 3.065 1.720 6.320 1.880 ;
      RECT 4.050 0.500 4.210 1.200 ;
      RECT 4.210 1.040 7.000 1.200 ;
      RECT 4.560 0.220 4.720 0.760 ;
      RECT 4.690 3.020 4.850 3.230 ;
      RECT 4.690 3.230 4.850 3.280 ;
      RECT 4.850 3.070 5.140 3.230 ;
      RECT 5.140 3.070 5.300 3.280 ;
      RECT 5.300 3.120 9.495 3.280 ;
      RECT 5.480 2.400 5.640 2.940 ;
      RECT 5.640 2.780 7.995 2.940 ;
      RECT 5.820 2.060 5.980 2.600 ;
      RECT 5.980 2.440 11.305 2.600 ;
      RECT 6.160 1.880 6.320 2.260 ;
      RECT 6.320 2.100 11.785 2.260 ;
      RECT 6.500 1.540 6.660 1.920 ;
      RECT 6.660 1.760 12.295 1.920 ;
      RECT 6.840 1.200 7.000 1.580 ;
      RECT 7.000 1.420 9.495 1.580 ;
      RECT 7.530 0.920 7.690 0.970 ;
      RECT 7.530 0.970 9.030 1.130 ;
      RECT 7.530 1.130 7.690 1.180 ;
      RECT 8.520 0.220 8.680 0.760 ;
      RECT 9.030 0.920 9.190 1.180 ;
      RECT 9.235 2.780 12.805 2.940 ;
      RECT 9.840 0.920 10.000 1.420 ;
      RECT 9.840 1.420 16.800 1.580 ;
      RECT 10.360 0.920 10.520 0.970 ;
      RECT 10.360 0.970 12.340 1.130 ;
      RECT 10.360 1.130 10.520 1.180 ;
      RECT 10.565 3.120 13.220 3.280 ;
      RECT 11.830 0.220 11.990 0.760 ;
      RECT 12.340 0.920 12.500 1.180 ;
      RECT 12.850 0.920 13.010 1.180 ;
      RECT 13.010 0.970 16.205 1.130 ;
      RECT 13.220 2.100 16.460 2.260 ;
      RECT 13.220 2.260 13.380 3.280 ;
      RECT 13.770 2.520 16.205 2.680 ;
      RECT 13.770 2.680 13.930 3.280 ;
      RECT 14.280 3.020 14.440 3.560 ;
      RECT 15.220 2.680 15.380 3.280 ;
      RECT 15.740 2.960 15.900 3.560 ;
      RECT 16.460 2.050 16.620 2.310 ;
      RECT 16.800 0.500 16.960 3.280 ;
      RECT 16.960 1.420 18.620 1.580 ;
      RECT 17.740 0.220 17.900 0.760 ;
      RECT 17.740 3.020 17.900 3.560 ;
      RECT 18.800 0.500 18.960 2.250 ;
      RECT 19.140 1.820 19.300 1.870 ;
      RECT 19.140 1.870 19.830 2.030 ;
      RECT 19.140 2.030 19.300 2.080 ;
      RECT 19.320 0.220 19.480 0.760 ;
      RECT 19.320 2.960 19.480 3.560 ;
      RECT 19.830 0.500 19.990 3.220 ;
  END
END ivrclk_sccerg_1

END LIBRARY
