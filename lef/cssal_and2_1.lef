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
        RECT 4.205 5.4 4.465 5.76 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.225 5.17 5.485 5.53 ;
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
        RECT 3.18 0.52 3.34 0.57 ;
        RECT 2.78 0.57 3.34 0.73 ;
        RECT 3.18 0.73 3.34 0.78 ;
        RECT 2.78 0.73 2.94 1.95 ;
        RECT 2.78 1.95 4.015 2.11 ;
        RECT 2.78 2.11 2.94 3.82 ;
        RECT 0.53 3.82 2.94 3.98 ;
        RECT 0.53 3.98 0.69 6.21 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.86 0.52 4.02 0.57 ;
        RECT 3.86 0.57 4.42 0.73 ;
        RECT 3.86 0.73 4.02 0.78 ;
        RECT 4.26 0.73 4.42 2.29 ;
        RECT 3.185 2.29 4.42 2.45 ;
        RECT 4.26 2.45 4.42 3.82 ;
        RECT 4.26 3.82 6.71 3.98 ;
        RECT 6.55 3.98 6.71 6.21 ;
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
        RECT 3.52 3.925 3.68 4.73 ;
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
        RECT 4.64 0.92 4.8 2.795 ;
        RECT 4.615 2.795 4.825 3.085 ;
        RECT 3.125 2.795 3.335 3.55 ;
        RECT 3.865 2.795 4.075 3.55 ;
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
        RECT 0.19 2.245 0.35 6.885 ;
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
        RECT 3.52 0.22 3.68 1.77 ;
        RECT 1.99 6.88 2.55 7.34 ;
        RECT 5.665 6.99 5.825 7.34 ;
        RECT 0 7.34 7.2 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.04 5.95 1.2 6.455 ;
      RECT 1.015 6.455 1.225 6.745 ;
      RECT 3.49 5.95 3.65 6.455 ;
      RECT 3.465 6.455 3.675 6.745 ;
      RECT 4 5.95 4.16 6.455 ;
      RECT 3.975 6.455 4.185 6.745 ;
      RECT 5.53 5.95 5.69 6.455 ;
      RECT 5.505 6.455 5.715 6.745 ;
      RECT 2.98 5.95 3.14 6.865 ;
      RECT 2.955 6.865 3.165 7.155 ;
      RECT 4.51 5.95 4.67 6.865 ;
      RECT 4.485 6.865 4.695 7.155 ;
      RECT 5.02 5.95 5.18 6.865 ;
      RECT 4.995 6.865 5.205 7.155 ;
      RECT 6.04 5.95 6.2 6.865 ;
      RECT 6.015 6.865 6.225 7.155 ;
    LAYER Metal2 ;
      RECT 0.975 6.5 3.715 6.7 ;
      RECT 3.935 6.5 5.755 6.7 ;
      RECT 2.915 6.91 4.735 7.11 ;
      RECT 4.955 6.91 6.265 7.11 ;
  END
END cssal_and2_1

END LIBRARY
