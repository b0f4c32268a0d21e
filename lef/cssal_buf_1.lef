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
        RECT 2.24 5.4 2.5 5.76 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.34 5.4 1.6 5.76 ;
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
        RECT 1.1 2.11 1.26 3.37 ;
        RECT 1.1 3.37 1.66 3.53 ;
        RECT 1.1 3.53 1.26 3.82 ;
        RECT 0.585 3.82 1.26 3.98 ;
        RECT 0.585 3.98 0.745 6.21 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.18 0.52 2.34 0.57 ;
        RECT 2.18 0.57 2.74 0.73 ;
        RECT 2.18 0.73 2.34 1.14 ;
        RECT 2.58 0.73 2.74 2.29 ;
        RECT 1.505 2.29 2.74 2.45 ;
        RECT 2.58 2.45 2.74 3.82 ;
        RECT 2.58 3.82 3.255 3.98 ;
        RECT 3.095 3.98 3.255 6.21 ;
    END
  END Y_N
  PIN VPC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 3.46 2 3.635 ;
        RECT 1.815 3.635 2.025 3.925 ;
        RECT 1.84 3.925 2 4.26 ;
      LAYER Metal2 ;
        RECT 0 3.63 3.84 3.93 ;
    END
  END VPC
  PIN DISCHG
    DIRECTION INPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.72 0.92 0.88 2.795 ;
        RECT 0.695 2.795 0.905 3.085 ;
        RECT 0.72 3.085 0.88 3.465 ;
        RECT 2.96 0.92 3.12 2.795 ;
        RECT 2.935 2.795 3.145 3.085 ;
        RECT 2.96 3.085 3.12 3.465 ;
      LAYER Metal2 ;
        RECT 0 2.79 3.84 3.09 ;
    END
  END DISCHG
  PIN EVAL
    DIRECTION INPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.22 1.955 0.43 2.245 ;
        RECT 0.245 2.245 0.405 6.885 ;
        RECT 3.41 1.955 3.62 2.245 ;
        RECT 3.435 2.245 3.595 6.885 ;
      LAYER Metal2 ;
        RECT 0 1.95 3.84 2.25 ;
    END
  END EVAL
  PIN CX
    DIRECTION INPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.965 4.395 1.175 4.845 ;
        RECT 2.665 4.395 2.875 4.845 ;
      LAYER Metal2 ;
        RECT 0 4.47 3.84 4.77 ;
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
