VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cssal_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cssal_xor2_1 0 0 ;
  SIZE 7.2 BY 7.56 ;
  SYMMETRY X Y ;
  SITE obrail_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.425 4.74 2.685 4.9 ;
        RECT 2.475 4.9 2.635 5.4 ;
        RECT 2.425 5.4 2.685 5.76 ;
        RECT 4.515 4.74 4.775 4.9 ;
        RECT 4.565 4.9 4.725 5.4 ;
        RECT 4.515 5.4 4.775 5.76 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.915 4.74 2.175 4.9 ;
        RECT 1.965 4.9 2.125 5.4 ;
        RECT 1.915 5.4 2.175 5.76 ;
        RECT 5.025 4.74 5.285 4.9 ;
        RECT 5.075 4.9 5.235 5.4 ;
        RECT 5.025 5.4 5.285 5.76 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.935 5.4 3.195 5.76 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.005 5.4 4.265 5.76 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.18 0.52 3.34 0.57 ;
        RECT 2.78 0.57 3.34 0.73 ;
        RECT 3.18 0.73 3.34 0.78 ;
        RECT 2.78 0.73 2.94 1.95 ;
        RECT 2.78 1.95 4.015 2.11 ;
        RECT 2.78 2.11 2.94 3.37 ;
        RECT 2.78 3.37 3.34 3.53 ;
        RECT 2.78 3.53 2.94 3.82 ;
        RECT 0.69 3.82 2.94 3.98 ;
        RECT 0.69 3.98 0.85 6.21 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.86 0.52 4.02 0.57 ;
        RECT 3.86 0.57 4.42 0.73 ;
        RECT 3.86 0.73 4.02 1.14 ;
        RECT 4.26 0.73 4.42 2.29 ;
        RECT 3.185 2.29 4.42 2.45 ;
        RECT 4.26 2.45 4.42 3.82 ;
        RECT 4.26 3.82 6.51 3.98 ;
        RECT 6.35 3.98 6.51 6.21 ;
    END
  END Y_N
  PIN VPC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.52 3.46 3.68 3.635 ;
        RECT 3.495 3.635 3.705 3.925 ;
        RECT 3.52 3.925 3.68 4.26 ;
      LAYER Metal2 ;
        RECT 0 3.63 7.2 3.93 ;
    END
  END VPC
  PIN DISCHG
    DIRECTION INPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.4 0.92 2.56 2.795 ;
        RECT 2.375 2.795 2.585 3.085 ;
        RECT 2.4 3.085 2.56 3.465 ;
        RECT 4.64 0.92 4.8 2.795 ;
        RECT 4.615 2.795 4.825 3.085 ;
        RECT 4.64 3.085 4.8 3.465 ;
      LAYER Metal2 ;
        RECT 0 2.79 7.2 3.09 ;
    END
  END DISCHG
  PIN EVAL
    DIRECTION INPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 1.955 0.505 2.245 ;
        RECT 0.32 2.245 0.48 6.885 ;
        RECT 6.695 1.955 6.905 2.245 ;
        RECT 6.72 2.245 6.88 6.885 ;
      LAYER Metal2 ;
        RECT 0 1.95 7.2 2.25 ;
    END
  END EVAL
  PIN CX
    DIRECTION INPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 4.395 1.28 5.75 ;
        RECT 5.92 4.395 6.13 5.75 ;
      LAYER Metal2 ;
        RECT 0 4.47 7.2 4.77 ;
    END
  END CX
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 3.52 0.22 3.68 1.77 ;
        RECT 3.32 6.88 3.88 7.34 ;
        RECT 0 7.34 7.2 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.685 5.95 1.895 6.38 ;
      RECT 5.305 5.95 5.515 6.38 ;
      RECT 1.2 5.95 1.36 6.855 ;
      RECT 1.175 6.855 1.385 7.145 ;
      RECT 2.22 5.95 2.38 6.855 ;
      RECT 2.195 6.855 2.405 7.145 ;
      RECT 4.82 5.95 4.98 6.855 ;
      RECT 4.795 6.855 5.005 7.145 ;
      RECT 5.84 5.95 6 6.855 ;
      RECT 5.815 6.855 6.025 7.145 ;
      RECT 2.68 5.95 2.94 6.05 ;
      RECT 3.455 6.025 3.745 6.05 ;
      RECT 2.56 6.05 3.745 6.21 ;
      RECT 3.455 6.21 3.745 6.235 ;
      RECT 2.68 6.21 2.94 7.16 ;
      RECT 3.455 6.445 3.745 6.47 ;
      RECT 4.26 5.95 4.52 6.47 ;
      RECT 3.455 6.47 4.64 6.63 ;
      RECT 3.455 6.63 3.745 6.655 ;
      RECT 4.26 6.63 4.52 7.16 ;
    LAYER Metal2 ;
      RECT 1.645 6.03 3.245 6.23 ;
      RECT 3.045 6.23 3.245 6.45 ;
      RECT 3.045 6.45 3.745 6.65 ;
      RECT 3.455 6.03 5.555 6.23 ;
      RECT 3.955 6.23 4.155 6.65 ;
      RECT 1.135 6.9 2.445 7.1 ;
      RECT 4.755 6.9 6.065 7.1 ;
  END
END cssal_xor2_1

END LIBRARY
