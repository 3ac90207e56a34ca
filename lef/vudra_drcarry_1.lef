# Written by cells/vudra_drcarry_1/vudra_drcarry_1.cpp; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vudra_drcarry_1
  CLASS CORE ;
  FOREIGN vudra_drcarry_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE vudra_unit ;
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.395 1.210 6.565 1.750 ;
      LAYER met1 ;
        RECT 6.295 1.180 12.865 1.410 ;
    END
  END A_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.210 3.685 1.750 ;
      LAYER met1 ;
        RECT 0.815 1.550 3.785 1.780 ;
    END
  END A_T
  PIN CI_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.210 1.765 1.750 ;
        RECT 5.435 1.210 5.605 1.750 ;
        RECT 5.915 1.210 6.085 1.750 ;
      LAYER met1 ;
        RECT 1.535 1.180 6.145 1.410 ;
    END
  END CI_F
  PIN CI_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.955 1.210 5.125 2.860 ;
        RECT 7.355 1.210 7.525 2.860 ;
        RECT 10.715 1.210 10.885 2.860 ;
      LAYER met1 ;
        RECT 4.895 2.660 10.945 2.890 ;
    END
  END CI_T
  PIN CO_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.515 1.210 9.685 2.120 ;
        RECT 12.315 0.810 12.395 0.980 ;
        RECT 12.395 0.810 12.565 2.735 ;
        RECT 12.565 0.810 12.645 0.980 ;
        RECT 12.565 1.210 12.805 1.750 ;
      LAYER met1 ;
        RECT 9.455 1.920 12.625 2.150 ;
    END
  END CO_F
  PIN CO_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.315 0.810 0.395 0.980 ;
        RECT 0.155 1.210 0.395 1.750 ;
        RECT 0.395 0.810 0.565 2.860 ;
        RECT 0.565 0.810 0.645 0.980 ;
        RECT 2.795 1.210 2.965 2.860 ;
      LAYER met1 ;
        RECT 0.335 2.660 3.025 2.890 ;
    END
  END CO_T
  PIN P_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.995 1.210 4.165 1.750 ;
        RECT 7.835 1.210 8.005 1.750 ;
        RECT 11.195 1.210 11.365 1.750 ;
      LAYER met1 ;
        RECT 3.935 1.550 11.425 1.780 ;
    END
  END P_F
  PIN P_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.475 1.210 4.645 2.490 ;
        RECT 6.875 1.210 7.045 2.490 ;
        RECT 10.235 1.210 10.405 2.490 ;
      LAYER met1 ;
        RECT 4.415 2.290 10.465 2.520 ;
    END
  END P_T
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.355 0.085 ;
        RECT 1.355 -0.085 1.525 1.040 ;
        RECT 1.525 -0.085 4.235 0.085 ;
        RECT 4.235 -0.085 4.405 1.040 ;
        RECT 4.405 -0.085 10.475 0.085 ;
        RECT 10.475 -0.085 10.645 1.040 ;
        RECT 10.645 -0.085 11.435 0.085 ;
        RECT 11.435 -0.085 11.605 1.040 ;
        RECT 11.605 -0.085 12.960 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 12.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.530 13.150 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.355 3.415 ;
        RECT 1.355 2.065 1.525 3.415 ;
        RECT 1.525 3.245 5.675 3.415 ;
        RECT 5.675 2.015 5.845 3.415 ;
        RECT 5.845 3.245 11.435 3.415 ;
        RECT 11.435 2.065 11.605 3.415 ;
        RECT 11.605 3.245 12.960 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.090 12.960 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.875 0.840 1.045 2.490 ;
      RECT 1.835 0.470 2.005 1.040 ;
      RECT 2.315 0.470 2.485 2.120 ;
      RECT 3.275 0.710 3.445 1.040 ;
      RECT 3.275 2.015 3.445 2.685 ;
      RECT 3.755 0.470 3.925 1.040 ;
      RECT 4.715 0.300 4.885 1.040 ;
      RECT 5.090 0.810 5.170 0.980 ;
      RECT 5.170 0.810 5.340 1.010 ;
      RECT 5.340 0.810 5.420 0.980 ;
      RECT 4.885 0.300 5.700 0.470 ;
      RECT 5.620 0.810 5.700 0.980 ;
      RECT 5.700 0.300 5.870 0.980 ;
      RECT 5.870 0.810 5.950 0.980 ;
      RECT 6.155 0.710 6.325 1.040 ;
      RECT 6.555 0.810 6.635 0.980 ;
      RECT 6.635 0.470 6.805 0.980 ;
      RECT 6.805 0.810 6.885 0.980 ;
      RECT 8.475 0.810 8.555 0.980 ;
      RECT 8.555 0.810 8.725 2.685 ;
      RECT 8.725 0.810 8.805 0.980 ;
      RECT 9.035 0.470 9.205 2.120 ;
      RECT 9.995 0.470 10.165 1.040 ;
      RECT 10.955 0.470 11.125 1.040 ;
      RECT 11.915 0.840 12.085 1.750 ;
    LAYER met1 ;
      RECT 1.775 0.440 2.545 0.670 ;
      RECT 0.815 2.290 3.505 2.520 ;
      RECT 0.815 0.810 5.400 1.040 ;
      RECT 3.695 0.440 6.865 0.670 ;
      RECT 2.255 1.920 9.265 2.150 ;
      RECT 8.975 0.440 11.185 0.670 ;
      RECT 6.095 0.810 12.145 1.040 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.395 2.690 0.565 2.860 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.245 0.805 3.415 ;
      RECT 0.875 0.840 1.045 1.010 ;
      RECT 0.875 2.320 1.045 2.490 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.245 1.285 3.415 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 1.210 1.765 1.380 ;
      RECT 1.595 3.245 1.765 3.415 ;
      RECT 1.835 0.470 2.005 0.640 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.245 2.245 3.415 ;
      RECT 2.315 0.470 2.485 0.640 ;
      RECT 2.315 1.950 2.485 2.120 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.245 2.725 3.415 ;
      RECT 2.795 2.690 2.965 2.860 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.245 3.205 3.415 ;
      RECT 3.275 0.840 3.445 1.010 ;
      RECT 3.275 2.320 3.445 2.490 ;
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.515 1.580 3.685 1.750 ;
      RECT 3.515 3.245 3.685 3.415 ;
      RECT 3.755 0.470 3.925 0.640 ;
      RECT 3.995 -0.085 4.165 0.085 ;
      RECT 3.995 1.580 4.165 1.750 ;
      RECT 3.995 3.245 4.165 3.415 ;
      RECT 4.475 -0.085 4.645 0.085 ;
      RECT 4.475 2.320 4.645 2.490 ;
      RECT 4.475 3.245 4.645 3.415 ;
      RECT 4.955 -0.085 5.125 0.085 ;
      RECT 4.955 2.690 5.125 2.860 ;
      RECT 4.955 3.245 5.125 3.415 ;
      RECT 5.170 0.840 5.340 1.010 ;
      RECT 5.435 -0.085 5.605 0.085 ;
      RECT 5.435 1.210 5.605 1.380 ;
      RECT 5.435 3.245 5.605 3.415 ;
      RECT 5.915 -0.085 6.085 0.085 ;
      RECT 5.915 1.210 6.085 1.380 ;
      RECT 5.915 3.245 6.085 3.415 ;
      RECT 6.155 0.840 6.325 1.010 ;
      RECT 6.395 -0.085 6.565 0.085 ;
      RECT 6.395 1.210 6.565 1.380 ;
      RECT 6.395 3.245 6.565 3.415 ;
      RECT 6.635 0.470 6.805 0.640 ;
      RECT 6.875 -0.085 7.045 0.085 ;
      RECT 6.875 2.320 7.045 2.490 ;
      RECT 6.875 3.245 7.045 3.415 ;
      RECT 7.355 -0.085 7.525 0.085 ;
      RECT 7.355 2.690 7.525 2.860 ;
      RECT 7.355 3.245 7.525 3.415 ;
      RECT 7.835 -0.085 8.005 0.085 ;
      RECT 7.835 1.580 8.005 1.750 ;
      RECT 7.835 3.245 8.005 3.415 ;
      RECT 8.315 -0.085 8.485 0.085 ;
      RECT 8.315 3.245 8.485 3.415 ;
      RECT 8.555 0.840 8.725 1.010 ;
      RECT 8.795 -0.085 8.965 0.085 ;
      RECT 8.795 3.245 8.965 3.415 ;
      RECT 9.035 0.470 9.205 0.640 ;
      RECT 9.035 1.950 9.205 2.120 ;
      RECT 9.275 -0.085 9.445 0.085 ;
      RECT 9.275 3.245 9.445 3.415 ;
      RECT 9.515 1.950 9.685 2.120 ;
      RECT 9.755 -0.085 9.925 0.085 ;
      RECT 9.755 3.245 9.925 3.415 ;
      RECT 9.995 0.470 10.165 0.640 ;
      RECT 10.235 -0.085 10.405 0.085 ;
      RECT 10.235 2.320 10.405 2.490 ;
      RECT 10.235 3.245 10.405 3.415 ;
      RECT 10.715 -0.085 10.885 0.085 ;
      RECT 10.715 2.690 10.885 2.860 ;
      RECT 10.715 3.245 10.885 3.415 ;
      RECT 10.955 0.470 11.125 0.640 ;
      RECT 11.195 -0.085 11.365 0.085 ;
      RECT 11.195 1.580 11.365 1.750 ;
      RECT 11.195 3.245 11.365 3.415 ;
      RECT 11.675 -0.085 11.845 0.085 ;
      RECT 11.675 3.245 11.845 3.415 ;
      RECT 11.915 0.840 12.085 1.010 ;
      RECT 12.155 -0.085 12.325 0.085 ;
      RECT 12.155 3.245 12.325 3.415 ;
      RECT 12.395 1.950 12.565 2.120 ;
      RECT 12.635 -0.085 12.805 0.085 ;
      RECT 12.635 3.245 12.805 3.415 ;
  END
END vudra_drcarry_1

END LIBRARY
