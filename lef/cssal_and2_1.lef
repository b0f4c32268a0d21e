VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cssal_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cssal_and2_1 0 0 ;
  SIZE 7.2 BY 7.56 ;
  SYMMETRY X Y ;
  SITE obrail_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.82 5.195 5.08 5.555 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.185 5.4 3.445 5.76 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.675 5.4 2.935 5.76 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.205 5.4 1.465 5.76 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.2 0.52 3.36 0.57 ;
        RECT 2.8 0.57 3.36 0.73 ;
        RECT 3.2 0.73 3.36 0.78 ;
        RECT 2.8 0.73 2.96 1.95 ;
        RECT 2.8 1.95 4.035 2.11 ;
        RECT 2.8 2.11 2.96 3.37 ;
        RECT 2.8 3.37 3.36 3.53 ;
        RECT 2.8 3.53 2.96 3.82 ;
        RECT 0.53 3.82 2.96 3.98 ;
        RECT 0.53 3.98 0.69 6.21 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.88 0.52 4.04 0.57 ;
        RECT 3.88 0.57 4.44 0.73 ;
        RECT 3.88 0.73 4.04 1.14 ;
        RECT 4.28 0.73 4.44 2.29 ;
        RECT 3.205 2.29 4.44 2.45 ;
        RECT 4.28 2.45 4.44 3.82 ;
        RECT 4.28 3.82 6.71 3.98 ;
        RECT 6.55 3.98 6.71 6.21 ;
    END
  END Y_N
  PIN VPC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.54 3.46 3.7 3.635 ;
        RECT 3.515 3.635 3.725 3.925 ;
        RECT 3.54 3.925 3.7 4.26 ;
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
        RECT 2.42 0.92 2.58 2.795 ;
        RECT 2.395 2.795 2.605 3.085 ;
        RECT 2.42 3.085 2.58 3.465 ;
        RECT 4.66 0.92 4.82 2.795 ;
        RECT 4.635 2.795 4.845 3.085 ;
        RECT 4.66 3.085 4.82 3.465 ;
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
        RECT 0.165 1.955 0.375 2.245 ;
        RECT 0.19 2.245 0.35 6.675 ;
        RECT 0.18 6.675 0.44 6.835 ;
        RECT 6.865 1.955 7.075 2.245 ;
        RECT 6.89 2.245 7.05 6.675 ;
        RECT 6.8 6.675 7.06 6.835 ;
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
        RECT 1.06 4.395 1.27 4.845 ;
        RECT 5.97 4.395 6.18 4.845 ;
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
        RECT 3.54 0.22 3.7 1.77 ;
        RECT 1.99 6.88 2.55 7.34 ;
        RECT 5.905 7.04 6.065 7.34 ;
        RECT 0 7.34 7.2 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.015 5.94 1.225 6.37 ;
      RECT 3.465 5.94 3.675 6.37 ;
      RECT 4.485 5.94 4.695 6.37 ;
      RECT 6.015 5.94 6.225 6.37 ;
      RECT 2.98 5.95 3.14 6.395 ;
      RECT 2.955 6.395 3.165 6.685 ;
      RECT 5.02 5.95 5.18 6.395 ;
      RECT 4.995 6.395 5.205 6.685 ;
      RECT 4 5.95 4.16 6.87 ;
      RECT 5.53 5.95 5.69 6.87 ;
      RECT 3.9 6.87 5.69 7.03 ;
    LAYER Metal2 ;
      RECT 0.975 6.03 3.715 6.23 ;
      RECT 4.06 6.03 6.8 6.23 ;
      RECT 2.915 6.44 3.205 6.64 ;
      RECT 4.175 6.44 5.245 6.64 ;
      RECT 2.96 6.64 3.16 7.25 ;
      RECT 5 6.64 5.2 7.25 ;
      RECT 2.41 7.25 5.2 7.45 ;
  END
END cssal_and2_1

END LIBRARY
