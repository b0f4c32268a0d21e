VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cssal_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cssal_buf_1 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE obrail_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.24 5.43 2.5 5.79 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.34 5.43 1.6 5.79 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.5 0.52 1.66 0.57 ;
        RECT 1.1 0.57 1.66 0.73 ;
        RECT 1.5 0.73 1.66 0.78 ;
        RECT 1.1 0.73 1.26 1.95 ;
        RECT 1.1 1.95 2.335 2.11 ;
        RECT 1.1 2.11 1.26 3.82 ;
        RECT 0.585 3.82 1.26 3.98 ;
        RECT 0.585 3.98 0.745 6.11 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.18 0.52 2.34 0.57 ;
        RECT 2.18 0.57 2.74 0.73 ;
        RECT 2.18 0.73 2.34 0.78 ;
        RECT 2.58 0.73 2.74 2.29 ;
        RECT 1.505 2.29 2.74 2.45 ;
        RECT 2.58 2.45 2.74 3.82 ;
        RECT 2.58 3.82 3.255 3.98 ;
        RECT 3.095 3.98 3.255 6.11 ;
    END
  END Y_N
  PIN VPC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 3.46 2 4.055 ;
        RECT 1.815 4.055 2.025 4.345 ;
        RECT 1.84 4.345 2 4.73 ;
      LAYER Metal2 ;
        RECT 0 4.05 3.84 4.35 ;
    END
  END VPC
  PIN DISCHG
    DIRECTION INPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.72 0.92 0.88 3.215 ;
        RECT 0.695 3.215 0.905 3.505 ;
        RECT 2.96 0.92 3.12 3.215 ;
        RECT 2.935 3.215 3.145 3.505 ;
        RECT 1.445 3.215 1.655 3.65 ;
        RECT 2.185 3.215 2.395 3.65 ;
      LAYER Metal2 ;
        RECT 0 3.21 3.84 3.51 ;
    END
  END DISCHG
  PIN EVAL
    DIRECTION INPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.22 2.375 0.43 2.665 ;
        RECT 0.245 2.665 0.405 6.885 ;
        RECT 3.41 2.375 3.62 2.665 ;
        RECT 3.435 2.665 3.595 6.885 ;
      LAYER Metal2 ;
        RECT 0 2.37 3.84 2.67 ;
    END
  END EVAL
  PIN CX
    DIRECTION INPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.965 4.815 1.175 5.265 ;
        RECT 2.665 4.815 2.875 5.265 ;
      LAYER Metal2 ;
        RECT 0 4.89 3.84 5.19 ;
    END
  END CX
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 1.84 0.22 2 1.77 ;
        RECT 1.64 6.88 2.2 7.34 ;
        RECT 0 7.34 3.84 7.78 ;
    END
  END VSS
END cssal_buf_1

END LIBRARY
