VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fitswing_ddcd_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fitswing_ddcd_4 0 0 ;
  SIZE 23.52 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSiteDouble ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.475 1.16 3.775 1.46 ;
        RECT 9.43 1.4 9.73 1.7 ;
        RECT 10.02 5.57 10.32 5.87 ;
        RECT 18.975 6.1 19.275 6.4 ;
        RECT 3.575 1.255 3.785 1.465 ;
        RECT 3.535 1.215 3.825 1.505 ;
        RECT 4.675 1.435 4.965 1.725 ;
        RECT 4.715 1.475 5.845 1.685 ;
        RECT 5.595 1.435 5.885 1.725 ;
        RECT 9.375 1.435 9.665 1.725 ;
        RECT 9.415 1.475 9.625 1.685 ;
        RECT 9.975 5.115 10.265 5.405 ;
        RECT 10.015 5.155 10.225 5.765 ;
        RECT 10.115 5.675 10.325 6.285 ;
        RECT 10.075 6.035 10.365 6.325 ;
        RECT 18.795 6.095 19.085 6.385 ;
        RECT 18.835 6.135 19.165 6.345 ;
        RECT 10.02 5.405 10.265 5.57 ;
        RECT 10.075 5.87 10.32 6.035 ;
      LAYER Metal2 ;
        RECT 3.535 1.215 3.825 1.505 ;
        RECT 3.58 1.26 3.78 1.68 ;
        RECT 3.58 1.48 4.92 1.68 ;
        RECT 4.675 1.435 4.965 1.725 ;
        RECT 5.595 1.435 5.885 1.725 ;
        RECT 5.64 1.48 9.62 1.68 ;
        RECT 9.375 1.435 9.665 1.725 ;
        RECT 9.46 1.52 10.22 1.72 ;
        RECT 10.02 1.52 10.22 5.36 ;
        RECT 9.975 5.115 10.265 5.405 ;
        RECT 10.075 6.035 10.365 6.325 ;
        RECT 10.12 6.08 10.32 6.34 ;
        RECT 10.12 6.14 19.04 6.34 ;
        RECT 18.795 6.095 19.085 6.385 ;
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
        RECT 15.175 2.17 15.385 3.16 ;
        RECT 16.195 2.17 16.405 3.16 ;
        RECT 0.345 6.34 0.555 6.95 ;
        RECT 1.365 6.34 1.575 6.95 ;
        RECT 2.085 6.21 2.385 6.51 ;
        RECT 21.415 4.23 21.625 4.66 ;
        RECT 21.925 4.4 22.135 5.39 ;
        RECT 22.945 4.4 23.155 5.39 ;
        RECT 21.415 4.4 22.135 4.66 ;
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
        RECT 4.655 2.455 4.945 2.745 ;
        RECT 4.695 2.495 4.905 2.705 ;
        RECT 4.775 2.415 5.845 2.625 ;
        RECT 5.595 2.375 5.885 2.665 ;
        RECT 9.515 2.375 9.805 2.665 ;
        RECT 9.555 2.415 10.685 2.625 ;
        RECT 10.435 2.375 10.725 2.665 ;
        RECT 15.115 2.375 15.405 2.665 ;
        RECT 15.155 2.415 15.365 2.625 ;
        RECT 16.155 2.115 16.445 2.405 ;
        RECT 16.195 2.155 16.405 2.365 ;
        RECT 21.355 4.235 21.645 4.525 ;
        RECT 21.395 4.275 21.605 4.485 ;
        RECT 21.935 4.395 22.145 4.605 ;
        RECT 21.895 4.355 22.185 4.645 ;
        RECT 22.895 4.355 23.185 4.645 ;
        RECT 22.935 4.395 23.145 4.605 ;
        RECT 1.375 0.87 1.665 1.035 ;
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
        RECT 1.4 3.04 1.6 6.5 ;
        RECT 1.4 3.04 4.9 3.24 ;
        RECT 4.7 2.5 4.9 3.24 ;
        RECT 4.655 2.455 4.945 2.745 ;
        RECT 5.595 2.375 5.885 2.665 ;
        RECT 5.64 2.42 9.76 2.62 ;
        RECT 9.515 2.375 9.805 2.665 ;
        RECT 10.435 2.375 10.725 2.665 ;
        RECT 10.48 2.42 15.36 2.62 ;
        RECT 15.115 2.375 15.405 2.665 ;
        RECT 15.2 1.24 15.4 2.58 ;
        RECT 15.2 1.24 16.4 1.44 ;
        RECT 16.2 1.24 16.4 2.36 ;
        RECT 16.155 2.115 16.445 2.405 ;
        RECT 16.24 2.2 21.6 2.4 ;
        RECT 21.4 2.2 21.6 4.48 ;
        RECT 21.355 4.235 21.645 4.525 ;
        RECT 21.895 4.355 22.185 4.645 ;
        RECT 21.94 4.4 23.14 4.6 ;
        RECT 22.895 4.355 23.185 4.645 ;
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
        RECT 15.685 2.17 15.895 3.16 ;
        RECT 15.685 2.17 15.895 3.78 ;
        RECT 0 3.56 23.52 4 ;
        RECT 18.255 4.4 18.465 5.39 ;
        RECT 18.255 3.78 18.465 5.39 ;
        RECT 18.765 4.43 18.975 4.86 ;
        RECT 18.765 3.78 18.975 4.86 ;
        RECT 22.435 4.4 22.645 5.39 ;
        RECT 22.435 3.78 22.645 5.39 ;
        RECT 0 3.56 23.52 4 ;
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
        RECT 0 -0.22 23.52 0.22 ;
        RECT 0.855 6.34 1.065 6.95 ;
        RECT 0.855 6.34 1.065 7.56 ;
        RECT 2.385 6.69 2.595 7.12 ;
        RECT 2.385 6.69 2.595 7.56 ;
        RECT 18.765 6.69 18.975 7.12 ;
        RECT 18.765 6.69 18.975 7.56 ;
        RECT 0 7.34 23.52 7.78 ;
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
      RECT 14.665 0.61 14.875 1.22 ;
      RECT 5.165 2.9 5.375 3.33 ;
      RECT 15.64 1.605 15.94 1.905 ;
      RECT 0.81 5.775 1.11 6.075 ;
      RECT 1.875 6.69 2.085 7.12 ;
      RECT 1.875 4.4 2.085 5.39 ;
      RECT 19.275 6.69 19.485 7.12 ;
      RECT 19.275 4.43 19.485 4.86 ;
      RECT 19.785 6.69 19.995 7.12 ;
      RECT 20.295 6.69 20.505 7.12 ;
      RECT 19.785 4.23 19.995 4.66 ;
      RECT 19.995 6.1 20.295 6.4 ;
      RECT 20.555 4.84 20.855 5.14 ;
      RECT 19.275 6.69 19.995 7.12 ;
      RECT 19.275 4.43 19.995 4.66 ;
      RECT 22.39 5.655 22.69 5.955 ;
      RECT 0.915 1.595 1.125 1.805 ;
      RECT 0.875 1.555 1.165 1.845 ;
      RECT 1.815 2.535 2.105 2.825 ;
      RECT 1.855 2.575 2.065 2.785 ;
      RECT 0.875 5.715 1.165 6.005 ;
      RECT 0.915 5.755 1.125 5.965 ;
      RECT 2.695 0.575 2.985 0.865 ;
      RECT 2.735 0.615 2.945 0.825 ;
      RECT 15.735 1.695 15.945 1.905 ;
      RECT 15.695 1.655 15.985 1.945 ;
      RECT 19.215 4.375 19.505 4.665 ;
      RECT 19.255 4.415 19.465 4.625 ;
      RECT 20.235 6.635 20.525 6.925 ;
      RECT 20.275 6.675 20.485 6.885 ;
      RECT 22.335 5.615 22.625 5.905 ;
      RECT 22.375 5.655 22.585 5.865 ;
      RECT 2.255 1.155 2.465 1.365 ;
      RECT 2.215 1.115 2.505 1.405 ;
      RECT 2.155 1.955 2.445 2.245 ;
      RECT 2.195 1.995 2.405 2.205 ;
      RECT 5.135 2.875 5.425 3.165 ;
      RECT 5.175 2.915 5.385 3.125 ;
      RECT 14.615 0.975 14.905 1.265 ;
      RECT 14.655 1.015 14.865 1.225 ;
      RECT 1.855 6.775 2.065 6.985 ;
      RECT 1.815 6.735 2.105 7.025 ;
      RECT 1.815 5.155 2.105 5.445 ;
      RECT 1.855 5.195 2.065 5.405 ;
      RECT 18.795 5.575 19.085 5.865 ;
      RECT 18.835 5.615 20.185 5.825 ;
      RECT 19.975 5.615 20.185 6.305 ;
      RECT 19.995 5.195 20.205 5.805 ;
      RECT 19.955 5.155 20.245 5.445 ;
      RECT 20.495 4.895 20.785 5.185 ;
      RECT 20.535 4.935 20.745 5.145 ;
      RECT 19.955 5.445 20.185 5.615 ;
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
      RECT 15.695 1.655 15.985 1.945 ;
      RECT 15.74 1.7 15.94 4.62 ;
      RECT 15.74 4.42 19.46 4.62 ;
      RECT 19.215 4.375 19.505 4.665 ;
      RECT 19.3 4.46 19.5 6.88 ;
      RECT 19.3 6.68 20.48 6.88 ;
      RECT 20.235 6.635 20.525 6.925 ;
      RECT 19.3 5.66 22.58 5.86 ;
      RECT 22.335 5.615 22.625 5.905 ;
      RECT 2.215 1.115 2.505 1.405 ;
      RECT 2.26 1.16 2.46 2.2 ;
      RECT 2.2 2 2.46 2.2 ;
      RECT 2.155 1.955 2.445 2.245 ;
      RECT 2.24 2.04 5.38 2.24 ;
      RECT 5.18 2.04 5.38 3.12 ;
      RECT 5.135 2.875 5.425 3.165 ;
      RECT 5.18 1.02 5.38 2.24 ;
      RECT 5.18 1.02 14.86 1.22 ;
      RECT 14.615 0.975 14.905 1.265 ;
      RECT 1.815 6.735 2.105 7.025 ;
      RECT 1.86 5.2 2.06 6.98 ;
      RECT 1.815 5.155 2.105 5.445 ;
      RECT 1.86 5.62 19.04 5.82 ;
      RECT 18.795 5.575 19.085 5.865 ;
      RECT 19.955 5.155 20.245 5.445 ;
      RECT 20 4.94 20.2 5.4 ;
      RECT 20 4.94 20.74 5.14 ;
      RECT 20.495 4.895 20.785 5.185 ;
      RECT 1.86 5.445 2.105 5.62 ;
      RECT 20 5.14 20.245 5.155 ;
  END
END fitswing_ddcd_4

END LIBRARY
