VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fitswing_ddcd_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fitswing_ddcd_4 0 0 ;
  SIZE 7.68 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSiteDouble ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.475 1.16 3.775 1.46 ;
        RECT 4.495 1.4 4.795 1.7 ;
        RECT 2.085 5.57 2.385 5.87 ;
        RECT 3.105 6.1 3.405 6.4 ;
        RECT 3.575 1.255 3.785 1.665 ;
        RECT 3.575 1.455 4.685 1.665 ;
        RECT 3.555 1.475 3.765 1.785 ;
        RECT 3.515 1.535 3.805 1.825 ;
        RECT 3.175 5.595 3.465 5.885 ;
        RECT 3.215 5.635 3.425 6.305 ;
        RECT 2.675 5.595 2.965 5.885 ;
        RECT 2.195 5.635 2.925 5.845 ;
        RECT 3.555 1.46 3.765 1.475 ;
        RECT 3.515 1.46 3.775 1.535 ;
        RECT 3.175 5.885 3.405 6.1 ;
        RECT 2.965 5.595 3.175 5.885 ;
        RECT 3.06 5.885 3.22 6.1 ;
        RECT 2.925 5.785 3.06 5.945 ;
      LAYER Metal2 ;
        RECT 3.515 1.535 3.805 1.825 ;
        RECT 3.56 1.58 3.76 4.06 ;
        RECT 3.22 3.86 3.76 4.06 ;
        RECT 3.22 3.86 3.42 5.84 ;
        RECT 3.175 5.595 3.465 5.885 ;
        RECT 2.72 5.64 3.38 5.84 ;
        RECT 2.675 5.595 2.965 5.885 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.345 0.61 0.555 1.22 ;
        RECT 1.365 0.61 1.575 1.22 ;
        RECT 1.875 0.44 2.085 0.87 ;
        RECT 1.365 0.61 2.085 0.87 ;
        RECT 4.68 2.42 4.98 2.72 ;
        RECT 5.675 2.17 5.885 3.16 ;
        RECT 6.695 2.17 6.905 3.16 ;
        RECT 0.345 6.34 0.555 6.95 ;
        RECT 1.365 6.34 1.575 6.95 ;
        RECT 2.085 6.21 2.385 6.51 ;
        RECT 4.795 4.23 5.005 4.66 ;
        RECT 5.305 4.4 5.515 5.39 ;
        RECT 6.325 4.4 6.535 5.39 ;
        RECT 4.795 4.4 5.515 4.66 ;
        RECT 0.335 1.015 0.545 1.225 ;
        RECT 0.295 0.975 0.585 1.265 ;
        RECT 0.295 6.295 0.585 6.585 ;
        RECT 0.335 6.335 0.545 6.545 ;
        RECT 1.315 6.295 1.605 6.585 ;
        RECT 1.355 6.335 1.565 6.545 ;
        RECT 1.415 6.255 1.625 6.485 ;
        RECT 1.415 6.255 2.285 6.465 ;
        RECT 0.415 2.035 0.705 2.325 ;
        RECT 0.455 2.075 1.585 2.285 ;
        RECT 1.335 2.035 1.625 2.325 ;
        RECT 1.375 1.035 1.665 1.325 ;
        RECT 1.415 1.015 1.625 1.285 ;
        RECT 1.375 1.015 1.625 1.225 ;
        RECT 5.615 2.115 5.905 2.405 ;
        RECT 5.655 2.155 5.865 2.365 ;
        RECT 4.775 2.415 5.865 2.625 ;
        RECT 6.635 2.115 6.925 2.405 ;
        RECT 6.675 2.155 6.885 2.365 ;
        RECT 6.555 4.355 6.845 4.645 ;
        RECT 6.335 4.395 6.805 4.605 ;
        RECT 5.275 5.155 5.565 5.445 ;
        RECT 5.315 5.195 5.525 5.405 ;
        RECT 1.375 0.87 1.665 1.035 ;
        RECT 6.535 4.4 6.555 4.645 ;
        RECT 5.615 2.405 5.865 2.415 ;
      LAYER Metal2 ;
        RECT 0.295 0.975 0.585 1.265 ;
        RECT 0.34 1.02 0.54 6.54 ;
        RECT 0.295 6.295 0.585 6.585 ;
        RECT 0.38 6.34 1.56 6.54 ;
        RECT 1.315 6.295 1.605 6.585 ;
        RECT 0.34 2.08 0.66 2.28 ;
        RECT 0.415 2.035 0.705 2.325 ;
        RECT 1.335 2.035 1.625 2.325 ;
        RECT 1.38 2.08 1.62 2.28 ;
        RECT 1.42 1.08 1.62 2.28 ;
        RECT 1.375 1.035 1.665 1.325 ;
        RECT 0.38 0.16 0.58 1.18 ;
        RECT 0.38 0.16 5.86 0.36 ;
        RECT 5.66 0.16 5.86 2.36 ;
        RECT 5.615 2.115 5.905 2.405 ;
        RECT 5.66 1.24 6.88 1.44 ;
        RECT 6.68 1.24 6.88 2.36 ;
        RECT 6.635 2.115 6.925 2.405 ;
        RECT 6.64 2.2 6.84 4.6 ;
        RECT 6.6 4.4 6.84 4.6 ;
        RECT 6.555 4.355 6.845 4.645 ;
        RECT 6.56 4.44 6.76 6.32 ;
        RECT 5.32 6.12 6.76 6.32 ;
        RECT 5.32 5.2 5.52 6.32 ;
        RECT 5.275 5.155 5.565 5.445 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.775 2.4 3.985 3.16 ;
        RECT 3.775 2.4 3.985 3.78 ;
        RECT 4.285 2.9 4.495 3.33 ;
        RECT 4.285 2.9 4.495 3.78 ;
        RECT 6.185 2.17 6.395 3.16 ;
        RECT 6.185 2.17 6.395 3.78 ;
        RECT 0 3.56 7.68 4 ;
        RECT 2.385 4.4 2.595 5.39 ;
        RECT 2.385 3.78 2.595 5.39 ;
        RECT 2.895 4.43 3.105 4.86 ;
        RECT 2.895 3.78 3.105 4.86 ;
        RECT 5.815 4.4 6.025 5.39 ;
        RECT 5.815 3.78 6.025 5.39 ;
        RECT 0 3.56 7.68 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.61 1.065 1.22 ;
        RECT 0.855 0 1.065 1.22 ;
        RECT 3.775 0.44 3.985 0.87 ;
        RECT 3.775 0 3.985 0.87 ;
        RECT 4.285 0.61 4.495 1.22 ;
        RECT 4.285 0 4.495 1.22 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.855 6.34 1.065 6.95 ;
        RECT 0.855 6.34 1.065 7.56 ;
        RECT 2.385 6.69 2.595 7.12 ;
        RECT 2.385 6.69 2.595 7.56 ;
        RECT 2.895 6.69 3.105 7.12 ;
        RECT 2.895 6.69 3.105 7.56 ;
        RECT 0 7.34 7.68 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.81 1.485 1.11 1.785 ;
      RECT 2.755 0.44 2.965 0.87 ;
      RECT 1.875 2.49 2.085 3.16 ;
      RECT 2.385 2.49 2.595 3.16 ;
      RECT 2.27 1.05 2.57 1.35 ;
      RECT 2.085 2.01 2.385 2.31 ;
      RECT 3.265 0.44 3.475 0.87 ;
      RECT 3.265 2.4 3.475 3.16 ;
      RECT 2.755 0.44 3.475 0.87 ;
      RECT 2.385 2.49 3.475 3.16 ;
      RECT 4.795 0.61 5.005 1.22 ;
      RECT 5.165 2.9 5.375 3.33 ;
      RECT 6.14 1.605 6.44 1.905 ;
      RECT 0.81 5.775 1.11 6.075 ;
      RECT 1.875 6.69 2.085 7.12 ;
      RECT 1.875 4.4 2.085 5.39 ;
      RECT 3.405 6.69 3.615 7.12 ;
      RECT 3.405 4.43 3.615 4.86 ;
      RECT 3.915 6.69 4.125 7.12 ;
      RECT 4.425 6.69 4.635 7.12 ;
      RECT 3.915 4.23 4.125 4.66 ;
      RECT 4.125 6.1 4.425 6.4 ;
      RECT 4.31 4.84 4.61 5.14 ;
      RECT 3.405 6.69 4.125 7.12 ;
      RECT 3.405 4.43 4.125 4.66 ;
      RECT 5.77 5.655 6.07 5.955 ;
      RECT 0.915 1.595 1.125 1.805 ;
      RECT 0.875 1.555 1.165 1.845 ;
      RECT 1.815 2.535 2.105 2.825 ;
      RECT 1.855 2.575 2.065 2.785 ;
      RECT 0.875 5.715 1.165 6.005 ;
      RECT 0.915 5.755 1.125 5.965 ;
      RECT 2.695 0.575 2.985 0.865 ;
      RECT 2.735 0.615 2.945 0.825 ;
      RECT 6.135 1.695 6.345 1.905 ;
      RECT 6.095 1.655 6.385 1.945 ;
      RECT 5.835 5.615 6.125 5.905 ;
      RECT 5.875 5.655 6.085 5.865 ;
      RECT 3.895 4.235 4.185 4.525 ;
      RECT 3.935 4.275 4.145 4.485 ;
      RECT 4.375 6.635 4.665 6.925 ;
      RECT 4.415 6.675 4.625 6.885 ;
      RECT 2.255 1.155 2.465 1.365 ;
      RECT 2.215 1.115 2.505 1.405 ;
      RECT 2.155 1.955 2.445 2.245 ;
      RECT 2.195 1.995 2.405 2.205 ;
      RECT 4.735 0.875 5.025 1.165 ;
      RECT 4.775 0.915 4.985 1.125 ;
      RECT 5.135 2.875 5.425 3.165 ;
      RECT 5.175 2.915 5.385 3.125 ;
      RECT 1.855 6.775 2.065 6.985 ;
      RECT 1.815 6.735 2.105 7.025 ;
      RECT 1.815 5.055 2.105 5.345 ;
      RECT 1.855 5.095 2.065 5.305 ;
      RECT 3.915 6.055 4.205 6.345 ;
      RECT 3.955 6.095 4.325 6.305 ;
      RECT 3.915 4.895 4.205 5.185 ;
      RECT 3.955 4.935 4.505 5.145 ;
      RECT 4.205 4.895 4.31 5.14 ;
    LAYER Metal2 ;
      RECT 0.875 1.555 1.165 1.845 ;
      RECT 0.92 1.6 1.12 2.78 ;
      RECT 0.92 2.58 2.06 2.78 ;
      RECT 1.815 2.535 2.105 2.825 ;
      RECT 0.92 2.58 1.12 5.96 ;
      RECT 0.875 5.715 1.165 6.005 ;
      RECT 0.96 0.62 1.16 1.76 ;
      RECT 0.96 0.62 2.94 0.82 ;
      RECT 2.695 0.575 2.985 0.865 ;
      RECT 6.095 1.655 6.385 1.945 ;
      RECT 6.14 1.7 6.34 5.86 ;
      RECT 5.88 5.66 6.34 5.86 ;
      RECT 5.835 5.615 6.125 5.905 ;
      RECT 3.94 4.28 6.34 4.48 ;
      RECT 3.895 4.235 4.185 4.525 ;
      RECT 4.42 4.28 4.62 6.88 ;
      RECT 4.375 6.635 4.665 6.925 ;
      RECT 2.215 1.115 2.505 1.405 ;
      RECT 2.26 1.16 2.46 2.2 ;
      RECT 2.2 2 2.46 2.2 ;
      RECT 2.155 1.955 2.445 2.245 ;
      RECT 2.3 1.12 4.98 1.32 ;
      RECT 4.78 0.92 4.98 1.32 ;
      RECT 4.735 0.875 5.025 1.165 ;
      RECT 4.78 1.12 4.98 3.12 ;
      RECT 4.78 2.92 5.38 3.12 ;
      RECT 5.135 2.875 5.425 3.165 ;
      RECT 1.815 6.735 2.105 7.025 ;
      RECT 1.86 5.1 2.06 6.98 ;
      RECT 1.815 5.055 2.105 5.345 ;
      RECT 1.86 6.1 4.16 6.3 ;
      RECT 3.915 6.055 4.205 6.345 ;
      RECT 3.96 4.94 4.16 6.26 ;
      RECT 3.915 4.895 4.205 5.185 ;
      RECT 6.125 5.615 6.14 5.86 ;
      RECT 4.98 2.875 5.135 3.12 ;
  END
END fitswing_ddcd_4

END LIBRARY
