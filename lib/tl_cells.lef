# trim-lag cell LEF, written by trimlag.lef from the cell GDS; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tl_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tl_buf_1 0 0 ;
  SIZE 1.92 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.045 0.345 1.475 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.545 0.32 1.705 1.155 ;
        RECT 1.535 1.155 1.825 1.365 ;
        RECT 1.545 1.365 1.705 3.04 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.035 2.04 1.195 3.22 ;
        RECT 0 3.22 1.92 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.92 0.14 ;
        RECT 1.035 0.14 1.195 0.87 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.525 0.32 0.685 1.18 ;
      RECT 1.175 1.13 1.335 1.39 ;
      RECT 0.525 1.18 1.175 1.34 ;
      RECT 0.525 1.34 0.685 3.04 ;
  END
END tl_buf_1

MACRO tl_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tl_buf_2 0 0 ;
  SIZE 2.4 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.045 0.345 1.475 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.545 0.32 1.705 1.155 ;
        RECT 1.535 1.155 1.825 1.365 ;
        RECT 1.545 1.365 1.705 3.04 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.035 1.84 1.195 3.22 ;
        RECT 2.055 1.84 2.215 3.22 ;
        RECT 0 3.22 2.4 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 2.4 0.14 ;
        RECT 1.035 0.14 1.195 0.95 ;
        RECT 2.055 0.14 2.215 0.95 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.525 0.32 0.685 1.18 ;
      RECT 1.175 1.13 1.335 1.39 ;
      RECT 0.525 1.18 1.175 1.34 ;
      RECT 0.525 1.34 0.685 3.04 ;
  END
END tl_buf_2

MACRO tl_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tl_buf_4 0 0 ;
  SIZE 3.84 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.64 1.365 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 0.32 2 1.155 ;
        RECT 2.86 0.32 3.02 3.04 ;
        RECT 1.84 1.155 2.86 1.365 ;
        RECT 1.84 1.365 2 3.04 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 1.57 0.47 3.22 ;
        RECT 1.33 2.04 1.49 3.22 ;
        RECT 2.35 2.04 2.51 3.22 ;
        RECT 3.37 2.04 3.53 3.22 ;
        RECT 0 3.22 3.84 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 3.84 0.14 ;
        RECT 0.31 0.14 0.47 0.95 ;
        RECT 1.33 0.14 1.49 0.95 ;
        RECT 2.35 0.14 2.51 0.95 ;
        RECT 3.37 0.14 3.53 0.95 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.82 0.32 0.98 1.18 ;
      RECT 1.33 1.13 1.49 1.39 ;
      RECT 0.82 1.18 1.33 1.34 ;
      RECT 0.82 1.34 0.98 3.04 ;
  END
END tl_buf_4

MACRO tl_dly2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tl_dly2_1 0 0 ;
  SIZE 2.4 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.8 1.365 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2 0.32 2.16 3.04 ;
        RECT 2.16 1.995 2.305 2.205 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.49 1.57 1.65 3.22 ;
        RECT 0.44 2.74 0.6 3.22 ;
        RECT 0 3.22 2.4 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 2.4 0.14 ;
        RECT 0.24 0.14 0.4 0.6 ;
        RECT 1.49 0.14 1.65 0.95 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.98 0.32 1.14 3.04 ;
      RECT 1.14 1.18 1.7 1.34 ;
  END
END tl_dly2_1

MACRO tl_dly4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tl_dly4_1 0 0 ;
  SIZE 5.28 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.565 1.365 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.945 0.32 5.105 1.995 ;
        RECT 4.895 1.995 5.185 2.205 ;
        RECT 4.945 2.205 5.105 3.04 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.57 1.695 3.22 ;
        RECT 4.435 1.57 4.595 3.22 ;
        RECT 0.175 2.76 0.335 3.22 ;
        RECT 0 3.22 5.28 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 5.28 0.14 ;
        RECT 0.175 0.14 0.335 0.6 ;
        RECT 1.255 0.14 1.415 0.95 ;
        RECT 4.435 0.14 4.595 0.95 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.745 0.32 0.905 1.18 ;
      RECT 3.415 0.32 3.575 3.04 ;
      RECT 3.925 0.32 4.085 1.18 ;
      RECT 1.875 1.13 2.035 1.39 ;
      RECT 3.575 1.13 3.725 1.39 ;
      RECT 4.575 1.13 4.735 1.39 ;
      RECT 0.745 1.18 1.875 1.34 ;
      RECT 3.925 1.18 4.575 1.34 ;
      RECT 0.745 1.34 0.905 3.04 ;
      RECT 3.925 1.34 4.085 3.04 ;
  END
END tl_dly4_1

MACRO tl_dly6_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tl_dly6_1 0 0 ;
  SIZE 7.68 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.565 1.365 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.345 0.32 7.505 1.995 ;
        RECT 7.295 1.995 7.585 2.205 ;
        RECT 7.345 2.205 7.505 3.04 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.31 1.57 3.47 3.22 ;
        RECT 5.305 1.57 5.465 3.22 ;
        RECT 6.835 1.57 6.995 3.22 ;
        RECT 1.315 2.44 1.475 3.22 ;
        RECT 0.175 2.76 0.335 3.22 ;
        RECT 0 3.22 7.68 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 7.68 0.14 ;
        RECT 0.175 0.14 0.335 0.6 ;
        RECT 1.255 0.14 1.415 0.6 ;
        RECT 3.31 0.14 3.47 0.95 ;
        RECT 5.305 0.14 5.465 0.95 ;
        RECT 6.835 0.14 6.995 0.95 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.745 0.32 0.905 1.18 ;
      RECT 2.8 0.32 2.96 3.04 ;
      RECT 4.795 0.32 4.955 3.04 ;
      RECT 5.815 0.32 5.975 3.04 ;
      RECT 6.325 0.32 6.485 1.18 ;
      RECT 1.655 1.13 1.815 1.39 ;
      RECT 2.96 1.13 3.11 1.39 ;
      RECT 4.955 1.13 5.105 1.39 ;
      RECT 5.975 1.13 6.125 1.39 ;
      RECT 6.975 1.13 7.135 1.39 ;
      RECT 0.745 1.18 1.655 1.34 ;
      RECT 6.325 1.18 6.975 1.34 ;
      RECT 0.745 1.34 0.905 3.04 ;
      RECT 6.325 1.34 6.485 3.04 ;
  END
END tl_dly6_1

MACRO tl_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN tl_fill_1 0 0 ;
  SIZE 0.48 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 0.48 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 0.48 0.14 ;
    END
  END VSS
END tl_fill_1

MACRO tl_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN tl_fill_2 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 0.96 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 0.96 0.14 ;
    END
  END VSS
END tl_fill_2

MACRO tl_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN tl_fill_4 0 0 ;
  SIZE 1.92 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 1.92 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.92 0.14 ;
    END
  END VSS
END tl_fill_4

MACRO tl_hold1_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tl_hold1_1 0 0 ;
  SIZE 5.76 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.575 1.365 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.415 0.32 5.575 1.995 ;
        RECT 5.375 1.995 5.665 2.205 ;
        RECT 5.415 2.205 5.575 3.04 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.115 1.57 3.275 3.22 ;
        RECT 4.905 1.57 5.065 3.22 ;
        RECT 1.325 2.59 1.485 3.22 ;
        RECT 0.185 2.76 0.345 3.22 ;
        RECT 0 3.22 5.76 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 5.76 0.14 ;
        RECT 0.185 0.14 0.345 0.6 ;
        RECT 1.265 0.14 1.425 0.6 ;
        RECT 3.115 0.14 3.275 0.95 ;
        RECT 4.905 0.14 5.065 0.95 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.755 0.32 0.915 1.18 ;
      RECT 2.605 0.32 2.765 3.04 ;
      RECT 4.395 0.32 4.555 3.04 ;
      RECT 1.665 1.13 1.825 1.39 ;
      RECT 2.765 1.13 2.915 1.39 ;
      RECT 4.555 1.13 4.705 1.39 ;
      RECT 0.755 1.18 1.665 1.34 ;
      RECT 0.755 1.34 0.915 3.04 ;
  END
END tl_hold1_1

MACRO tl_hold2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tl_hold2_1 0 0 ;
  SIZE 6.72 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.575 1.365 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.375 0.32 6.535 1.995 ;
        RECT 6.335 1.995 6.625 2.205 ;
        RECT 6.375 2.205 6.535 3.04 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.595 1.57 3.755 3.22 ;
        RECT 5.865 1.57 6.025 3.22 ;
        RECT 1.325 2.59 1.485 3.22 ;
        RECT 0.185 2.76 0.345 3.22 ;
        RECT 0 3.22 6.72 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 6.72 0.14 ;
        RECT 0.185 0.14 0.345 0.6 ;
        RECT 1.265 0.14 1.425 0.6 ;
        RECT 3.595 0.14 3.755 0.95 ;
        RECT 5.865 0.14 6.025 0.95 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.755 0.32 0.915 1.18 ;
      RECT 3.085 0.32 3.245 3.04 ;
      RECT 5.355 0.32 5.515 3.04 ;
      RECT 1.665 1.13 1.825 1.39 ;
      RECT 3.245 1.13 3.395 1.39 ;
      RECT 5.515 1.13 5.665 1.39 ;
      RECT 0.755 1.18 1.665 1.34 ;
      RECT 0.755 1.34 0.915 3.04 ;
  END
END tl_hold2_1

MACRO tl_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tl_inv_1 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1 0.715 1.96 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 0.32 1.055 3.04 ;
        RECT 1.055 1.535 1.305 1.825 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 2.14 0.545 3.22 ;
        RECT 0 3.22 1.44 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.44 0.14 ;
        RECT 0.385 0.14 0.545 0.82 ;
    END
  END VSS
END tl_inv_1

MACRO tl_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tl_inv_2 0 0 ;
  SIZE 1.92 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.7 1.365 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 0.32 1.04 3.04 ;
        RECT 1.04 1.155 1.345 1.365 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 1.84 0.53 3.22 ;
        RECT 1.39 1.84 1.55 3.22 ;
        RECT 0 3.22 1.92 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.92 0.14 ;
        RECT 0.37 0.14 0.53 0.95 ;
        RECT 1.39 0.14 1.55 0.95 ;
    END
  END VSS
END tl_inv_2

MACRO tl_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tl_inv_4 0 0 ;
  SIZE 2.88 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.67 1.365 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 0.32 1.01 1.155 ;
        RECT 1.87 0.32 2.03 3.04 ;
        RECT 0.85 1.155 1.87 1.365 ;
        RECT 0.85 1.365 1.01 3.04 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 1.84 0.5 3.22 ;
        RECT 1.36 1.84 1.52 3.22 ;
        RECT 2.38 1.84 2.54 3.22 ;
        RECT 0 3.22 2.88 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 2.88 0.14 ;
        RECT 0.34 0.14 0.5 0.95 ;
        RECT 1.36 0.14 1.52 0.95 ;
        RECT 2.38 0.14 2.54 0.95 ;
    END
  END VSS
END tl_inv_4

MACRO tl_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN tl_tap 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 2.38 0.56 3.22 ;
        RECT 0 3.22 0.96 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 0.96 0.14 ;
        RECT 0.4 0.14 0.56 0.825 ;
    END
  END VSS
END tl_tap

MACRO tl_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN tl_tiehi 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN H
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 2.34 1.055 3.04 ;
        RECT 1.055 2.415 1.345 2.625 ;
    END
  END H
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 2.34 0.545 3.22 ;
        RECT 0 3.22 1.44 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.44 0.14 ;
        RECT 0.385 0.14 0.545 0.62 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.895 0.32 1.055 0.97 ;
  END
END tl_tiehi

MACRO tl_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN tl_tielo 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN L
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 0.32 1.055 0.735 ;
        RECT 0.895 0.735 1.345 0.945 ;
    END
  END L
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 2.74 0.545 3.22 ;
        RECT 0 3.22 1.44 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.44 0.14 ;
        RECT 0.385 0.14 0.545 0.62 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.895 2.39 1.055 3.04 ;
  END
END tl_tielo

END LIBRARY
