VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cssal_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cssal_mux2_1 0 0 ;
  SIZE 7.2 BY 7.56 ;
  SYMMETRY X Y ;
  SITE obrail_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.31 5.4 5.57 5.76 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 5.4 3.235 5.76 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.965 5.4 4.225 5.76 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.63 5.4 1.89 5.76 ;
    END
  END B_N
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4 4.135 4.16 5.05 ;
        RECT 3.07 5.05 4.625 5.21 ;
        RECT 2.115 5.145 2.275 5.4 ;
        RECT 2.11 5.4 2.37 5.76 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.925 4.695 5.085 5.4 ;
        RECT 4.83 5.4 5.09 5.76 ;
    END
  END S_N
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
        RECT 0.48 3.82 2.94 3.98 ;
        RECT 0.48 3.98 0.64 6.21 ;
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
        RECT 4.26 3.82 6.72 3.98 ;
        RECT 6.56 3.98 6.72 6.21 ;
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
        RECT 0.105 1.955 0.315 2.245 ;
        RECT 0.13 2.245 0.29 6.675 ;
        RECT 0.13 6.675 0.53 6.835 ;
        RECT 6.885 1.955 7.095 2.245 ;
        RECT 6.91 2.245 7.07 6.675 ;
        RECT 6.67 6.675 7.07 6.835 ;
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
        RECT 1.01 4.395 1.22 4.845 ;
        RECT 5.98 4.395 6.19 4.845 ;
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
      RECT 2.625 4.655 3.79 4.815 ;
      RECT 2.625 4.815 2.785 5.05 ;
      RECT 2.575 5.05 2.835 5.21 ;
      RECT 2.625 5.21 2.785 5.58 ;
      RECT 1.475 5.95 1.685 6.395 ;
      RECT 3.495 5.95 3.705 6.395 ;
      RECT 5.515 5.95 5.725 6.395 ;
      RECT 0.99 5.95 1.15 6.58 ;
      RECT 2.37 5.95 2.53 6.58 ;
      RECT 0.99 6.58 2.53 6.74 ;
      RECT 4.67 5.95 4.83 6.58 ;
      RECT 6.05 5.95 6.21 6.58 ;
      RECT 4.67 6.58 6.21 6.74 ;
    LAYER Metal2 ;
      RECT 1.435 6.15 5.765 6.35 ;
  END
END cssal_mux2_1

END LIBRARY
