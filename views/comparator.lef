MACRO comparator ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 53.52 BY 15.325 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 7.13 12.585 46.39 12.875 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0 0.125 53.52 0.415 ; 
        END 
    END VSS 
    PIN CLK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.795 7.245 52.725 7.505 ; 
        END 
    END CLK 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 40.4 6.045 52.725 6.305 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.795 6.045 13.12 6.305 ; 
        END 
    END INN 
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.795 6.445 3.52 6.705 ; 
        END 
    END IBIAS 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.795 6.845 22.32 7.105 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 31.2 6.845 52.725 7.105 ; 
        END 
    END OUTN 
    OBS 
        LAYER li1 ;
            RECT 7.08 0.965 8.49 3.125 ; 
            RECT 7.08 12.965 8.49 15.125 ; 
            RECT 45.03 0.965 46.44 3.125 ; 
            RECT 45.03 12.965 46.44 15.125 ; 
            RECT 9.825 2.055 11.175 2.225 ; 
            RECT 9.75 0.125 9.92 1.77 ; 
            RECT 11.08 0.125 11.25 1.77 ; 
            RECT 12.53 5.635 14.9 5.805 ; 
            RECT 12.37 0.6 12.54 5.26 ; 
            RECT 13 1 13.17 5.26 ; 
            RECT 13.63 0.6 13.8 5.26 ; 
            RECT 14.26 1 14.43 5.26 ; 
            RECT 14.89 0.6 15.06 5.26 ; 
            RECT 16.24 2.895 17.25 3.065 ; 
            RECT 16.18 0.125 16.35 2.53 ; 
            RECT 16.66 1 16.83 2.53 ; 
            RECT 17.14 0.125 17.31 2.53 ; 
            RECT 18.03 3.135 21.08 3.305 ; 
            RECT 18.03 0.6 18.2 2.82 ; 
            RECT 18.51 1 18.68 2.82 ; 
            RECT 18.99 0.6 19.16 2.82 ; 
            RECT 19.47 1 19.64 2.82 ; 
            RECT 19.95 0.6 20.12 2.82 ; 
            RECT 20.43 1 20.6 2.82 ; 
            RECT 20.91 0.6 21.08 2.82 ; 
            RECT 21.86 2.475 22.87 2.645 ; 
            RECT 21.8 0.125 21.97 2.15 ; 
            RECT 22.28 1 22.45 2.15 ; 
            RECT 22.76 0.125 22.93 2.15 ; 
            RECT 24.08 2.895 26.11 3.065 ; 
            RECT 24.05 0.6 24.22 2.53 ; 
            RECT 24.53 1 24.7 2.53 ; 
            RECT 25.01 0.6 25.18 2.53 ; 
            RECT 25.49 1 25.66 2.53 ; 
            RECT 25.97 0.6 26.14 2.53 ; 
            RECT 42.345 2.055 43.695 2.225 ; 
            RECT 43.6 0.125 43.77 1.77 ; 
            RECT 42.27 0.125 42.44 1.77 ; 
            RECT 38.62 5.635 40.99 5.805 ; 
            RECT 40.98 0.6 41.15 5.26 ; 
            RECT 40.35 1 40.52 5.26 ; 
            RECT 39.72 0.6 39.89 5.26 ; 
            RECT 39.09 1 39.26 5.26 ; 
            RECT 38.46 0.6 38.63 5.26 ; 
            RECT 36.27 2.895 37.28 3.065 ; 
            RECT 37.17 0.125 37.34 2.53 ; 
            RECT 36.69 1 36.86 2.53 ; 
            RECT 36.21 0.125 36.38 2.53 ; 
            RECT 32.44 3.135 35.49 3.305 ; 
            RECT 35.32 0.6 35.49 2.82 ; 
            RECT 34.84 1 35.01 2.82 ; 
            RECT 34.36 0.6 34.53 2.82 ; 
            RECT 33.88 1 34.05 2.82 ; 
            RECT 33.4 0.6 33.57 2.82 ; 
            RECT 32.92 1 33.09 2.82 ; 
            RECT 32.44 0.6 32.61 2.82 ; 
            RECT 30.65 2.475 31.66 2.645 ; 
            RECT 31.55 0.125 31.72 2.15 ; 
            RECT 31.07 1 31.24 2.15 ; 
            RECT 30.59 0.125 30.76 2.15 ; 
            RECT 27.41 2.895 29.44 3.065 ; 
            RECT 29.3 0.6 29.47 2.53 ; 
            RECT 28.82 1 28.99 2.53 ; 
            RECT 28.34 0.6 28.51 2.53 ; 
            RECT 27.86 1 28.03 2.53 ; 
            RECT 27.38 0.6 27.55 2.53 ; 
            RECT 9.69 0.125 43.83 0.415 ; 
            RECT 1.045 5.635 1.715 5.805 ; 
            RECT 0.98 0.125 1.15 5.26 ; 
            RECT 1.61 1 1.78 5.26 ; 
            RECT 2.635 5.635 5.685 5.805 ; 
            RECT 2.5 0.125 2.67 5.26 ; 
            RECT 3.13 1 3.3 5.26 ; 
            RECT 3.76 0.125 3.93 5.26 ; 
            RECT 4.39 1 4.56 5.26 ; 
            RECT 5.02 0.125 5.19 5.26 ; 
            RECT 5.65 1 5.82 5.26 ; 
            RECT 0.92 0.125 5.88 0.415 ; 
            RECT 16.78 10.355 18.81 10.525 ; 
            RECT 16.75 10.85 16.92 12.875 ; 
            RECT 17.23 10.85 17.4 12 ; 
            RECT 17.71 10.85 17.88 12.875 ; 
            RECT 18.19 10.85 18.36 12 ; 
            RECT 18.67 10.85 18.84 12.875 ; 
            RECT 19.72 10.355 20.05 10.525 ; 
            RECT 19.56 10.85 19.73 12.875 ; 
            RECT 20.04 10.85 20.21 12 ; 
            RECT 21.14 10.355 21.47 10.525 ; 
            RECT 20.98 10.85 21.15 12.875 ; 
            RECT 21.46 10.85 21.63 12 ; 
            RECT 23.07 10.145 25.78 10.315 ; 
            RECT 22.98 10.575 23.15 12.875 ; 
            RECT 23.66 10.575 23.83 12 ; 
            RECT 24.34 10.575 24.51 12.875 ; 
            RECT 25.02 10.575 25.19 12 ; 
            RECT 25.7 10.575 25.87 12.875 ; 
            RECT 34.71 10.355 36.74 10.525 ; 
            RECT 36.6 10.85 36.77 12.875 ; 
            RECT 36.12 10.85 36.29 12 ; 
            RECT 35.64 10.85 35.81 12.875 ; 
            RECT 35.16 10.85 35.33 12 ; 
            RECT 34.68 10.85 34.85 12.875 ; 
            RECT 33.47 10.355 33.8 10.525 ; 
            RECT 33.79 10.85 33.96 12.875 ; 
            RECT 33.31 10.85 33.48 12 ; 
            RECT 32.05 10.355 32.38 10.525 ; 
            RECT 32.37 10.85 32.54 12.875 ; 
            RECT 31.89 10.85 32.06 12 ; 
            RECT 27.74 10.145 30.45 10.315 ; 
            RECT 30.37 10.575 30.54 12.875 ; 
            RECT 29.69 10.575 29.86 12 ; 
            RECT 29.01 10.575 29.18 12.875 ; 
            RECT 28.33 10.575 28.5 12 ; 
            RECT 27.65 10.575 27.82 12.875 ; 
            RECT 16.69 12.585 36.83 12.875 ; 
        LAYER met1 ;
            RECT 7.13 1 8.44 3.09 ; 
            RECT 7.13 13 8.44 15.09 ; 
            RECT 7.13 12.585 8.44 15.09 ; 
            RECT 7.13 12.585 16.69 12.875 ; 
            RECT 45.08 1 46.39 3.09 ; 
            RECT 45.08 13 46.39 15.09 ; 
            RECT 45.08 12.585 46.39 15.09 ; 
            RECT 36.83 12.585 46.39 12.875 ; 
            RECT 9.815 2.01 11.185 2.27 ; 
            RECT 12.31 0.555 15.12 0.815 ; 
            RECT 12.4 0.955 14.49 1.215 ; 
            RECT 12.49 5.59 14.94 5.85 ; 
            RECT 16.4 0.955 16.89 1.215 ; 
            RECT 16.24 2.85 17.25 3.11 ; 
            RECT 17.97 0.555 21.14 0.815 ; 
            RECT 18 0.955 20.66 1.215 ; 
            RECT 17.97 3.09 21.14 3.35 ; 
            RECT 22 0.955 22.51 1.215 ; 
            RECT 21.86 2.43 22.87 2.69 ; 
            RECT 23.99 0.555 26.2 0.815 ; 
            RECT 24 0.955 25.72 1.215 ; 
            RECT 24.05 2.85 26.14 3.11 ; 
            RECT 42.335 2.01 43.705 2.27 ; 
            RECT 38.4 0.555 41.21 0.815 ; 
            RECT 39.03 0.955 41.12 1.215 ; 
            RECT 38.58 5.59 41.03 5.85 ; 
            RECT 36.63 0.955 37.12 1.215 ; 
            RECT 36.27 2.85 37.28 3.11 ; 
            RECT 32.38 0.555 35.55 0.815 ; 
            RECT 32.86 0.955 35.52 1.215 ; 
            RECT 32.38 3.09 35.55 3.35 ; 
            RECT 31.01 0.955 31.52 1.215 ; 
            RECT 30.65 2.43 31.66 2.69 ; 
            RECT 27.32 0.555 29.53 0.815 ; 
            RECT 27.8 0.955 29.52 1.215 ; 
            RECT 27.38 2.85 29.47 3.11 ; 
            RECT 9.69 0.125 43.83 0.415 ; 
            RECT 1.2 0.955 1.84 1.215 ; 
            RECT 1.055 5.59 1.705 5.85 ; 
            RECT 2.8 0.955 5.88 1.215 ; 
            RECT 2.575 5.59 5.745 5.85 ; 
            RECT 0.92 0.125 5.88 0.415 ; 
            RECT 17.17 11.785 18.42 12.045 ; 
            RECT 16.75 10.31 18.84 10.57 ; 
            RECT 19.6 11.785 20.27 12.045 ; 
            RECT 19.74 10.31 20.32 10.57 ; 
            RECT 21.2 11.785 21.69 12.045 ; 
            RECT 21.16 10.31 21.92 10.57 ; 
            RECT 23.2 11.785 25.25 12.045 ; 
            RECT 23.02 10.1 25.83 10.36 ; 
            RECT 35.1 11.785 36.35 12.045 ; 
            RECT 34.68 10.31 36.77 10.57 ; 
            RECT 33.25 11.785 33.92 12.045 ; 
            RECT 33.2 10.31 33.78 10.57 ; 
            RECT 31.83 11.785 32.32 12.045 ; 
            RECT 31.6 10.31 32.36 10.57 ; 
            RECT 28.27 11.785 30.32 12.045 ; 
            RECT 27.69 10.1 30.5 10.36 ; 
            RECT 16.69 12.585 36.83 12.875 ; 
            RECT 16.4 8.045 37.12 8.305 ; 
            RECT 18 6.045 24.72 6.305 ; 
            RECT 34.8 6.445 45.895 6.705 ; 
            RECT 7.625 6.445 18.72 6.705 ; 
            RECT 28.8 6.045 35.52 6.305 ; 
            RECT 2.8 7.645 40.32 7.905 ; 
            RECT 17.6 8.845 28.72 9.105 ; 
            RECT 24.8 9.245 35.92 9.505 ; 
            RECT 0 8.445 53.52 8.705 ; 
            RECT 0 9.645 53.52 9.905 ; 
        LAYER met2 ;
            RECT 10.03 1.98 10.29 6.735 ; 
            RECT 12.43 0.925 12.69 6.735 ; 
            RECT 12.83 5.56 13.09 6.335 ; 
            RECT 13.23 0.525 13.49 7.935 ; 
            RECT 16.43 0.925 16.69 8.335 ; 
            RECT 16.83 2.82 17.09 7.535 ; 
            RECT 18.03 0.925 18.29 6.335 ; 
            RECT 18.43 3.06 18.69 6.735 ; 
            RECT 18.83 0.525 19.09 8.335 ; 
            RECT 22.03 0.925 22.29 7.135 ; 
            RECT 22.43 2.4 22.69 9.535 ; 
            RECT 24.03 0.925 24.29 9.535 ; 
            RECT 24.43 0.525 24.69 6.335 ; 
            RECT 24.83 2.82 25.09 9.535 ; 
            RECT 43.23 1.98 43.49 6.735 ; 
            RECT 40.83 0.925 41.09 6.735 ; 
            RECT 40.43 5.56 40.69 6.335 ; 
            RECT 40.03 0.525 40.29 7.935 ; 
            RECT 36.83 0.925 37.09 8.335 ; 
            RECT 36.43 2.82 36.69 7.535 ; 
            RECT 35.23 0.925 35.49 6.335 ; 
            RECT 34.83 3.06 35.09 6.735 ; 
            RECT 34.43 0.525 34.69 8.335 ; 
            RECT 31.23 0.925 31.49 7.135 ; 
            RECT 30.83 2.4 31.09 9.535 ; 
            RECT 29.23 0.925 29.49 9.535 ; 
            RECT 28.83 0.525 29.09 6.335 ; 
            RECT 28.43 2.82 28.69 9.535 ; 
            RECT 1.23 0.925 1.49 6.735 ; 
            RECT 2.83 0.925 3.09 7.935 ; 
            RECT 3.23 5.56 3.49 6.735 ; 
            RECT 17.23 6.815 17.49 12.075 ; 
            RECT 17.63 8.815 17.89 10.6 ; 
            RECT 19.63 6.015 19.89 12.075 ; 
            RECT 20.03 7.215 20.29 10.6 ; 
            RECT 21.23 8.815 21.49 12.075 ; 
            RECT 21.63 7.215 21.89 10.6 ; 
            RECT 23.23 8.815 23.49 12.075 ; 
            RECT 24.83 8.815 25.09 10.39 ; 
            RECT 36.03 6.815 36.29 12.075 ; 
            RECT 35.63 8.815 35.89 10.6 ; 
            RECT 33.63 6.015 33.89 12.075 ; 
            RECT 33.23 7.215 33.49 10.6 ; 
            RECT 32.03 8.815 32.29 12.075 ; 
            RECT 31.63 7.215 31.89 10.6 ; 
            RECT 30.03 8.815 30.29 12.075 ; 
            RECT 28.43 8.815 28.69 10.39 ; 
            RECT 7.655 1.885 7.915 6.735 ; 
            RECT 45.605 1.885 45.865 6.735 ; 
            RECT 0.03 0.11 0.29 9.935 ; 
            RECT 53.23 0.11 53.49 9.935 ; 
    END 
END comparator 
END LIBRARY 

