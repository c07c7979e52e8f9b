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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2015 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.045 0.345 1.475 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.527 LAYER Metal1 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2379 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.045 0.345 1.475 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6954 LAYER Metal1 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.273 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.64 1.365 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2388 LAYER Metal1 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.093 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.8 1.365 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.714 LAYER Metal1 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.039 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.565 1.365 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.714 LAYER Metal1 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.039 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.565 1.365 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.714 LAYER Metal1 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.039 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.575 1.365 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.714 LAYER Metal1 ;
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
  SIZE 7.2 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.039 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.575 1.365 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.714 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.855 0.32 7.015 1.995 ;
        RECT 6.815 1.995 7.105 2.205 ;
        RECT 6.855 2.205 7.015 3.04 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 6.345 1.57 6.505 3.22 ;
        RECT 4.535 1.68 4.695 3.22 ;
        RECT 1.325 2.34 1.485 3.22 ;
        RECT 0.185 2.76 0.345 3.22 ;
        RECT 0 3.22 7.2 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 7.2 0.14 ;
        RECT 0.185 0.14 0.345 0.6 ;
        RECT 1.265 0.14 1.425 0.6 ;
        RECT 4.535 0.14 4.695 0.64 ;
        RECT 6.345 0.14 6.505 0.95 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.755 0.32 0.915 1.18 ;
      RECT 4.025 0.32 4.185 3.04 ;
      RECT 5.835 0.32 5.995 3.04 ;
      RECT 1.665 1.13 1.825 1.39 ;
      RECT 4.185 1.13 4.335 1.39 ;
      RECT 5.995 1.13 6.145 1.39 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.182 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1 0.715 1.96 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.476 LAYER Metal1 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4758 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.7 1.365 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6954 LAYER Metal1 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9516 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.67 1.365 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3908 LAYER Metal1 ;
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

MACRO tl_pdly2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tl_pdly2_1 0 0 ;
  SIZE 15.36 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.078 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.305 1.11 1.465 2.41 ;
        RECT 1.055 1.575 1.305 1.785 ;
    END
  END A
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.078 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.895 0.42 6.105 1.075 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.078 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.375 0.42 6.585 1.075 ;
    END
  END S1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6518 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.425 0.32 14.585 3.04 ;
        RECT 14.585 1.995 14.785 2.205 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 6.065 1.57 6.225 2.05 ;
        RECT 6.595 1.57 6.755 2.21 ;
        RECT 13.915 1.57 14.075 3.22 ;
        RECT 4.985 1.59 5.145 3.22 ;
        RECT 7.675 1.59 7.835 3.22 ;
        RECT 6.065 2.05 6.595 2.21 ;
        RECT 6.33 2.21 6.49 3.22 ;
        RECT 2.215 2.29 2.375 3.22 ;
        RECT 11.755 2.44 11.915 3.22 ;
        RECT 12.895 2.44 13.055 3.22 ;
        RECT 1.195 2.59 1.355 3.22 ;
        RECT 10.675 2.64 10.835 3.22 ;
        RECT 0.685 2.74 0.845 3.22 ;
        RECT 0 3.22 15.36 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 15.36 0.14 ;
        RECT 1.075 0.14 1.235 0.93 ;
        RECT 2.155 0.14 2.315 0.93 ;
        RECT 3.805 0.14 3.965 0.93 ;
        RECT 8.855 0.14 9.015 0.93 ;
        RECT 10.735 0.14 10.895 0.93 ;
        RECT 11.815 0.14 11.975 0.6 ;
        RECT 12.895 0.14 13.055 0.62 ;
        RECT 13.915 0.14 14.075 0.72 ;
        RECT 14.935 0.14 15.095 0.72 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 13.405 0.32 13.565 1.18 ;
      RECT 11.245 0.34 11.405 1.18 ;
      RECT 12.385 0.34 12.545 1.18 ;
      RECT 0.345 0.35 0.665 0.8 ;
      RECT 12.265 0.47 12.385 1.18 ;
      RECT 1.645 0.67 1.805 1.16 ;
      RECT 2.725 0.67 2.885 2.78 ;
      RECT 3.235 0.67 3.395 3.02 ;
      RECT 9.425 0.67 9.585 3.02 ;
      RECT 10.165 0.67 10.325 2.78 ;
      RECT 0.505 0.8 0.665 1.765 ;
      RECT 1.805 0.8 1.865 1.16 ;
      RECT 2.295 1.11 2.455 1.37 ;
      RECT 2.885 1.11 3.055 1.27 ;
      RECT 9.765 1.11 10.165 1.27 ;
      RECT 11.925 1.13 12.085 1.39 ;
      RECT 13.065 1.13 13.225 1.39 ;
      RECT 14.085 1.13 14.245 1.39 ;
      RECT 1.645 1.16 2.295 1.32 ;
      RECT 11.245 1.18 11.925 1.34 ;
      RECT 12.265 1.18 13.065 1.34 ;
      RECT 13.405 1.18 14.085 1.34 ;
      RECT 10.505 1.195 10.665 2.245 ;
      RECT 3.905 1.23 5.555 1.39 ;
      RECT 5.555 1.23 5.715 2.05 ;
      RECT 7.105 1.23 8.755 1.39 ;
      RECT 8.755 1.23 8.915 1.87 ;
      RECT 1.645 1.32 1.705 2.815 ;
      RECT 1.705 1.32 1.865 3.04 ;
      RECT 11.245 1.34 11.405 3.04 ;
      RECT 12.265 1.34 12.425 3.04 ;
      RECT 12.425 1.34 12.545 2.74 ;
      RECT 13.405 1.34 13.565 3.04 ;
      RECT 3.905 1.39 4.065 1.87 ;
      RECT 7.105 1.39 7.265 2.05 ;
      RECT 4.415 1.57 4.575 2.05 ;
      RECT 8.245 1.57 8.405 2.05 ;
      RECT 0.175 1.765 0.665 1.925 ;
      RECT 0.175 1.925 0.335 3.04 ;
      RECT 1.865 1.985 2.005 2.245 ;
      RECT 4.385 2.05 4.575 2.21 ;
      RECT 5.515 2.05 5.715 2.21 ;
      RECT 7.105 2.05 7.305 2.21 ;
      RECT 8.245 2.05 8.435 2.21 ;
      RECT 4.385 2.21 4.545 3.02 ;
      RECT 5.515 2.21 5.675 3.02 ;
      RECT 7.145 2.21 7.305 3.02 ;
      RECT 8.275 2.21 8.435 2.81 ;
      RECT 3.875 2.76 4.035 2.81 ;
      RECT 8.785 2.76 8.945 3.02 ;
      RECT 2.725 2.78 3.025 3.04 ;
      RECT 9.795 2.78 10.325 3.04 ;
      RECT 3.875 2.81 4.385 2.97 ;
      RECT 8.275 2.81 8.785 2.97 ;
      RECT 3.875 2.97 4.035 3.02 ;
      RECT 8.275 2.97 8.435 3.02 ;
  END
END tl_pdly2_1

MACRO tl_pdly3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tl_pdly3_1 0 0 ;
  SIZE 19.2 BY 3.36 ;
  SYMMETRY X Y ;
  SITE tl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.078 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.305 1.11 1.465 2.41 ;
        RECT 1.055 1.575 1.305 1.785 ;
    END
  END A
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.078 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.815 0.695 8.025 1.385 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.078 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.295 0.695 8.505 1.385 ;
    END
  END S1
  PIN S2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.078 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.615 0.735 12.12 0.945 ;
    END
  END S2
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6518 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 18.085 0.32 18.245 3.04 ;
        RECT 18.245 1.995 18.625 2.205 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 7.905 1.57 8.065 2.05 ;
        RECT 8.415 1.57 8.575 2.21 ;
        RECT 17.575 1.57 17.735 3.22 ;
        RECT 5.235 1.59 5.395 3.22 ;
        RECT 6.825 1.59 6.985 3.22 ;
        RECT 9.495 1.59 9.655 3.22 ;
        RECT 11.085 1.59 11.245 3.22 ;
        RECT 7.905 2.05 8.415 2.21 ;
        RECT 8.16 2.21 8.32 3.22 ;
        RECT 2.215 2.29 2.375 3.22 ;
        RECT 15.415 2.44 15.575 3.22 ;
        RECT 16.555 2.44 16.715 3.22 ;
        RECT 1.195 2.59 1.355 3.22 ;
        RECT 14.335 2.64 14.495 3.22 ;
        RECT 0.685 2.74 0.845 3.22 ;
        RECT 0 3.22 19.2 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 19.2 0.14 ;
        RECT 1.075 0.14 1.235 0.93 ;
        RECT 2.155 0.14 2.315 0.93 ;
        RECT 3.805 0.14 3.965 0.93 ;
        RECT 12.515 0.14 12.675 0.93 ;
        RECT 14.395 0.14 14.555 0.93 ;
        RECT 15.475 0.14 15.635 0.6 ;
        RECT 16.555 0.14 16.715 0.62 ;
        RECT 17.575 0.14 17.735 0.72 ;
        RECT 18.595 0.14 18.755 0.72 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 17.065 0.32 17.225 1.18 ;
      RECT 14.905 0.34 15.065 1.18 ;
      RECT 16.045 0.34 16.205 1.18 ;
      RECT 0.345 0.35 0.665 0.8 ;
      RECT 15.925 0.47 16.045 1.18 ;
      RECT 1.645 0.67 1.805 1.16 ;
      RECT 2.725 0.67 2.885 2.78 ;
      RECT 3.235 0.67 3.395 3.02 ;
      RECT 13.085 0.67 13.245 3.02 ;
      RECT 13.825 0.67 13.985 2.78 ;
      RECT 0.505 0.8 0.665 1.765 ;
      RECT 1.805 0.8 1.865 1.16 ;
      RECT 2.295 1.11 2.455 1.37 ;
      RECT 2.885 1.11 3.055 1.27 ;
      RECT 13.425 1.11 13.825 1.27 ;
      RECT 15.585 1.13 15.745 1.39 ;
      RECT 16.725 1.13 16.885 1.39 ;
      RECT 17.745 1.13 17.905 1.39 ;
      RECT 1.645 1.16 2.295 1.32 ;
      RECT 14.905 1.18 15.585 1.34 ;
      RECT 15.925 1.18 16.725 1.34 ;
      RECT 17.065 1.18 17.745 1.34 ;
      RECT 14.165 1.195 14.325 2.245 ;
      RECT 4.155 1.23 5.805 1.39 ;
      RECT 5.805 1.23 5.965 2.05 ;
      RECT 6.315 1.23 7.395 1.39 ;
      RECT 7.395 1.23 7.555 2.05 ;
      RECT 8.925 1.23 10.005 1.39 ;
      RECT 10.005 1.23 10.165 1.87 ;
      RECT 10.515 1.23 12.165 1.39 ;
      RECT 12.165 1.23 12.325 1.87 ;
      RECT 1.645 1.32 1.705 2.815 ;
      RECT 1.705 1.32 1.865 3.04 ;
      RECT 14.905 1.34 15.065 3.04 ;
      RECT 15.925 1.34 16.085 3.04 ;
      RECT 16.085 1.34 16.205 2.74 ;
      RECT 17.065 1.34 17.225 3.04 ;
      RECT 4.155 1.39 4.315 1.87 ;
      RECT 6.315 1.39 6.475 1.87 ;
      RECT 8.925 1.39 9.085 2.05 ;
      RECT 10.515 1.39 10.675 2.05 ;
      RECT 4.665 1.57 4.825 2.05 ;
      RECT 11.655 1.57 11.815 2.05 ;
      RECT 0.175 1.765 0.665 1.925 ;
      RECT 0.175 1.925 0.335 3.04 ;
      RECT 1.865 1.985 2.005 2.245 ;
      RECT 4.485 2.05 4.825 2.21 ;
      RECT 5.805 2.05 6.355 2.21 ;
      RECT 7.365 2.05 7.555 2.21 ;
      RECT 8.925 2.05 9.115 2.21 ;
      RECT 10.125 2.05 10.285 3.02 ;
      RECT 10.285 2.05 10.675 2.21 ;
      RECT 11.655 2.05 11.995 2.21 ;
      RECT 4.485 2.21 4.645 3.02 ;
      RECT 6.195 2.21 6.355 3.02 ;
      RECT 7.365 2.21 7.525 3.02 ;
      RECT 8.955 2.21 9.115 3.02 ;
      RECT 11.835 2.21 11.995 2.81 ;
      RECT 3.875 2.76 4.035 2.81 ;
      RECT 12.445 2.76 12.605 3.02 ;
      RECT 2.725 2.78 3.025 3.04 ;
      RECT 13.455 2.78 13.985 3.04 ;
      RECT 3.875 2.81 4.485 2.97 ;
      RECT 11.835 2.81 12.445 2.97 ;
      RECT 3.875 2.97 4.035 3.02 ;
      RECT 11.835 2.97 11.995 3.02 ;
  END
END tl_pdly3_1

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
    ANTENNADIFFAREA 0.238 LAYER Metal1 ;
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
    ANTENNADIFFAREA 0.102 LAYER Metal1 ;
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
