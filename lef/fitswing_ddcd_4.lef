VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fitswing_ddcd_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fitswing_ddcd_4 0 0 ;
  SIZE 11.04 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSiteDouble ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.705 1.16 4.005 1.46 ;
        RECT 4.965 1.4 5.265 1.7 ;
        RECT 2.325 5.57 2.625 5.87 ;
        RECT 5.615 6.1 5.915 6.4 ;
        RECT 3.815 1.255 4.025 1.665 ;
        RECT 3.815 1.455 5.165 1.665 ;
        RECT 4.795 1.475 5.005 1.805 ;
        RECT 4.755 1.555 5.045 1.845 ;
        RECT 5.555 5.595 5.845 5.885 ;
        RECT 5.595 5.635 5.805 6.305 ;
        RECT 1.595 5.575 1.885 5.865 ;
        RECT 1.635 5.615 2.525 5.825 ;
        RECT 5.615 5.885 5.845 6.1 ;
      LAYER Metal2 ;
        RECT 4.755 1.555 5.045 1.845 ;
        RECT 4.8 1.6 5 5.84 ;
        RECT 4.8 5.64 5.8 5.84 ;
        RECT 5.555 5.595 5.845 5.885 ;
        RECT 1.64 4.64 5 4.84 ;
        RECT 1.64 4.64 1.84 5.82 ;
        RECT 1.595 5.575 1.885 5.865 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.345 0.61 0.555 1.22 ;
        RECT 1.365 0.61 1.575 1.22 ;
        RECT 2.115 0.44 2.325 0.87 ;
        RECT 1.365 0.61 2.325 0.87 ;
        RECT 5.15 2.42 5.45 2.72 ;
        RECT 9.015 2.17 9.225 3.16 ;
        RECT 10.035 2.17 10.245 3.16 ;
        RECT 0.345 6.34 0.555 6.95 ;
        RECT 1.365 6.34 1.575 6.95 ;
        RECT 2.325 6.21 2.625 6.51 ;
        RECT 7.545 4.23 7.755 4.66 ;
        RECT 8.295 4.4 8.505 5.39 ;
        RECT 9.315 4.4 9.525 5.39 ;
        RECT 7.545 4.4 8.505 4.66 ;
        RECT 0.355 0.595 0.565 0.805 ;
        RECT 0.315 0.555 0.605 0.845 ;
        RECT 1.315 0.555 1.605 0.845 ;
        RECT 1.355 0.595 1.565 0.805 ;
        RECT 0.295 6.295 0.585 6.585 ;
        RECT 0.335 6.335 0.545 6.545 ;
        RECT 1.315 6.295 1.605 6.585 ;
        RECT 1.355 6.335 1.565 6.545 ;
        RECT 1.415 6.255 1.625 6.485 ;
        RECT 1.415 6.255 2.525 6.465 ;
        RECT 2.435 6.215 2.765 6.425 ;
        RECT 2.515 6.175 2.805 6.465 ;
        RECT 8.235 5.155 8.525 5.445 ;
        RECT 8.275 5.195 8.485 5.405 ;
        RECT 9.295 6.075 9.585 6.365 ;
        RECT 9.335 5.195 9.545 6.325 ;
        RECT 9.975 2.915 10.265 3.205 ;
        RECT 10.015 2.955 10.225 3.165 ;
        RECT 8.975 2.115 9.265 2.405 ;
        RECT 9.015 2.155 9.225 2.365 ;
        RECT 5.675 2.155 5.965 2.445 ;
        RECT 5.255 2.195 5.925 2.405 ;
        RECT 5.255 2.195 5.465 2.625 ;
        RECT 5.465 2.195 5.675 2.445 ;
      LAYER Metal2 ;
        RECT 0.315 0.555 0.605 0.845 ;
        RECT 0.36 0.6 1.56 0.8 ;
        RECT 1.315 0.555 1.605 0.845 ;
        RECT 0.34 0.64 0.54 6.54 ;
        RECT 0.295 6.295 0.585 6.585 ;
        RECT 0.38 6.34 1.56 6.54 ;
        RECT 1.315 6.295 1.605 6.585 ;
        RECT 2.515 6.175 2.805 6.465 ;
        RECT 2.56 6.22 3.78 6.42 ;
        RECT 3.58 6.22 3.78 7.34 ;
        RECT 3.58 7.14 8.48 7.34 ;
        RECT 8.28 5.2 8.48 7.34 ;
        RECT 8.235 5.155 8.525 5.445 ;
        RECT 8.28 6.12 9.54 6.32 ;
        RECT 9.295 6.075 9.585 6.365 ;
        RECT 9.38 6.08 10.22 6.28 ;
        RECT 10.02 2.96 10.22 6.28 ;
        RECT 9.975 2.915 10.265 3.205 ;
        RECT 9.98 1.24 10.18 3.12 ;
        RECT 9.02 1.24 10.18 1.44 ;
        RECT 9.02 1.24 9.22 2.36 ;
        RECT 8.975 2.115 9.265 2.405 ;
        RECT 5.72 2.2 9.18 2.4 ;
        RECT 5.675 2.155 5.965 2.445 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.005 2.4 4.215 3.16 ;
        RECT 4.005 2.4 4.215 3.78 ;
        RECT 4.755 2.9 4.965 3.33 ;
        RECT 4.755 2.9 4.965 3.78 ;
        RECT 9.525 2.17 9.735 3.16 ;
        RECT 9.525 2.17 9.735 3.78 ;
        RECT 0 3.56 11.04 4 ;
        RECT 2.625 4.4 2.835 5.39 ;
        RECT 2.625 3.78 2.835 5.39 ;
        RECT 3.375 4.4 3.585 5.39 ;
        RECT 4.655 4.4 4.865 5.39 ;
        RECT 3.375 3.78 3.585 5.39 ;
        RECT 4.655 3.78 4.865 5.39 ;
        RECT 5.405 4.43 5.615 4.86 ;
        RECT 5.405 3.78 5.615 4.86 ;
        RECT 8.805 4.4 9.015 5.39 ;
        RECT 8.805 3.78 9.015 5.39 ;
        RECT 0 3.56 11.04 4 ;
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
        RECT 4.005 0.44 4.215 0.87 ;
        RECT 4.005 0 4.215 0.87 ;
        RECT 4.755 0.61 4.965 1.22 ;
        RECT 4.755 0 4.965 1.22 ;
        RECT 6.385 0.61 6.595 1.22 ;
        RECT 8.265 0.61 8.475 1.22 ;
        RECT 6.385 0 6.595 1.22 ;
        RECT 8.265 0 8.475 1.22 ;
        RECT 0 -0.22 11.04 0.22 ;
        RECT 0.855 6.34 1.065 6.95 ;
        RECT 0.855 6.34 1.065 7.56 ;
        RECT 2.625 6.69 2.835 7.12 ;
        RECT 2.625 6.69 2.835 7.56 ;
        RECT 5.405 6.69 5.615 7.12 ;
        RECT 5.405 6.69 5.615 7.56 ;
        RECT 0 7.34 11.04 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.81 1.485 1.11 1.785 ;
      RECT 2.745 0.44 2.955 0.87 ;
      RECT 2.115 2.49 2.325 3.16 ;
      RECT 2.625 2.49 2.835 3.16 ;
      RECT 2.385 1.05 2.685 1.35 ;
      RECT 2.325 2.01 2.625 2.31 ;
      RECT 3.495 0.44 3.705 0.87 ;
      RECT 3.495 2.4 3.705 3.16 ;
      RECT 2.745 0.44 3.705 0.87 ;
      RECT 2.625 2.49 3.705 3.16 ;
      RECT 5.265 0.61 5.475 1.22 ;
      RECT 5.635 2.9 5.845 3.33 ;
      RECT 7.28 1.4 7.58 1.7 ;
      RECT 9.48 1.605 9.78 1.905 ;
      RECT 0.81 5.775 1.11 6.075 ;
      RECT 2.115 6.69 2.325 7.12 ;
      RECT 2.115 4.4 2.325 5.39 ;
      RECT 3.97 5.57 4.27 5.87 ;
      RECT 5.915 6.69 6.125 7.12 ;
      RECT 5.915 4.43 6.125 4.86 ;
      RECT 6.665 6.69 6.875 7.12 ;
      RECT 7.175 6.69 7.385 7.12 ;
      RECT 6.665 4.23 6.875 4.66 ;
      RECT 6.875 6.1 7.175 6.4 ;
      RECT 7.06 4.84 7.36 5.14 ;
      RECT 5.915 6.69 6.875 7.12 ;
      RECT 5.915 4.43 6.875 4.66 ;
      RECT 8.76 5.655 9.06 5.955 ;
      RECT 0.915 1.595 1.125 1.805 ;
      RECT 0.875 1.555 1.165 1.845 ;
      RECT 2.055 2.535 2.345 2.825 ;
      RECT 2.095 2.575 2.305 2.785 ;
      RECT 2.695 0.535 2.985 0.825 ;
      RECT 2.735 0.575 2.945 0.785 ;
      RECT 0.875 5.715 1.165 6.005 ;
      RECT 0.915 5.755 1.125 5.965 ;
      RECT 9.475 1.695 9.685 1.905 ;
      RECT 9.435 1.655 9.725 1.945 ;
      RECT 8.815 5.615 9.105 5.905 ;
      RECT 8.855 5.655 9.065 5.865 ;
      RECT 6.635 4.235 6.925 4.525 ;
      RECT 6.675 4.275 6.885 4.485 ;
      RECT 7.115 6.635 7.405 6.925 ;
      RECT 7.155 6.675 7.365 6.885 ;
      RECT 2.375 1.155 2.585 2.205 ;
      RECT 2.495 1.135 2.805 1.345 ;
      RECT 2.555 1.095 2.845 1.385 ;
      RECT 5.215 0.875 5.505 1.165 ;
      RECT 5.255 0.915 5.465 1.125 ;
      RECT 5.615 2.875 5.905 3.165 ;
      RECT 5.655 2.915 5.865 3.125 ;
      RECT 7.235 1.355 7.525 1.645 ;
      RECT 7.275 1.395 7.485 1.605 ;
      RECT 2.095 6.775 2.305 6.985 ;
      RECT 2.055 6.735 2.345 7.025 ;
      RECT 2.055 5.055 2.345 5.345 ;
      RECT 2.095 5.095 2.305 5.305 ;
      RECT 3.915 5.515 4.205 5.805 ;
      RECT 3.955 5.555 4.165 5.765 ;
      RECT 6.655 6.055 6.945 6.345 ;
      RECT 6.695 6.095 7.065 6.305 ;
      RECT 6.655 4.895 6.945 5.185 ;
      RECT 6.695 4.935 7.265 5.145 ;
      RECT 6.945 4.895 7.06 5.14 ;
    LAYER Metal2 ;
      RECT 0.875 1.555 1.165 1.845 ;
      RECT 0.92 1.6 1.12 2.78 ;
      RECT 0.92 2.58 2.3 2.78 ;
      RECT 2.055 2.535 2.345 2.825 ;
      RECT 2.14 0.58 2.34 2.74 ;
      RECT 2.14 0.58 2.94 0.78 ;
      RECT 2.695 0.535 2.985 0.825 ;
      RECT 0.92 2.58 1.12 5.96 ;
      RECT 0.875 5.715 1.165 6.005 ;
      RECT 9.435 1.655 9.725 1.945 ;
      RECT 9.48 1.7 9.68 5.86 ;
      RECT 8.86 5.66 9.68 5.86 ;
      RECT 8.815 5.615 9.105 5.905 ;
      RECT 6.68 4.28 9.68 4.48 ;
      RECT 6.635 4.235 6.925 4.525 ;
      RECT 7.16 4.28 7.36 6.88 ;
      RECT 7.115 6.635 7.405 6.925 ;
      RECT 2.555 1.095 2.845 1.385 ;
      RECT 2.6 1.14 5.46 1.34 ;
      RECT 5.26 0.92 5.46 1.34 ;
      RECT 5.215 0.875 5.505 1.165 ;
      RECT 5.26 1.14 5.46 3.12 ;
      RECT 5.26 2.92 5.86 3.12 ;
      RECT 5.615 2.875 5.905 3.165 ;
      RECT 5.26 1.4 7.48 1.6 ;
      RECT 7.235 1.355 7.525 1.645 ;
      RECT 2.055 6.735 2.345 7.025 ;
      RECT 2.1 5.1 2.3 6.98 ;
      RECT 2.055 5.055 2.345 5.345 ;
      RECT 2.1 5.56 4.16 5.76 ;
      RECT 3.915 5.515 4.205 5.805 ;
      RECT 4 5.6 4.2 6.3 ;
      RECT 4 6.1 6.9 6.3 ;
      RECT 6.655 6.055 6.945 6.345 ;
      RECT 6.7 4.94 6.9 6.26 ;
      RECT 6.655 4.895 6.945 5.185 ;
      RECT 5.46 2.875 5.615 3.12 ;
    LAYER Via1 ;
      RECT 0.925 1.605 1.115 1.795 ;
      RECT 2.105 2.585 2.295 2.775 ;
      RECT 2.745 0.585 2.935 0.775 ;
      RECT 0.925 5.765 1.115 5.955 ;
      RECT 9.485 1.705 9.675 1.895 ;
      RECT 8.865 5.665 9.055 5.855 ;
      RECT 6.685 4.285 6.875 4.475 ;
      RECT 7.165 6.685 7.355 6.875 ;
      RECT 2.605 1.145 2.795 1.335 ;
      RECT 5.265 0.925 5.455 1.115 ;
      RECT 5.665 2.925 5.855 3.115 ;
      RECT 7.285 1.405 7.475 1.595 ;
      RECT 2.105 6.785 2.295 6.975 ;
      RECT 2.105 5.105 2.295 5.295 ;
      RECT 3.965 5.565 4.155 5.755 ;
      RECT 6.705 6.105 6.895 6.295 ;
      RECT 6.705 4.945 6.895 5.135 ;
      RECT 4.805 1.605 4.995 1.795 ;
      RECT 5.605 5.645 5.795 5.835 ;
      RECT 1.645 5.625 1.835 5.815 ;
      RECT 0.365 0.605 0.555 0.795 ;
      RECT 1.365 0.605 1.555 0.795 ;
      RECT 0.345 6.345 0.535 6.535 ;
      RECT 1.365 6.345 1.555 6.535 ;
      RECT 2.565 6.225 2.755 6.415 ;
      RECT 8.285 5.205 8.475 5.395 ;
      RECT 9.345 6.125 9.535 6.315 ;
      RECT 10.025 2.965 10.215 3.155 ;
      RECT 9.025 2.165 9.215 2.355 ;
      RECT 5.725 2.205 5.915 2.395 ;
  END
END fitswing_ddcd_4

END LIBRARY
