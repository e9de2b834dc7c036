MACRO comparator ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 61.12 BY 14.25 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 8.39 12.375 52.73 12.665 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0 0.125 61.12 0.415 ; 
        END 
    END VSS 
    PIN CLK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.795 7.245 52.98 7.505 ; 
        END 
    END CLK 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 46.8 6.045 52.98 6.305 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.795 6.045 14.32 6.305 ; 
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
                RECT 0.795 6.845 26.32 7.105 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 34.8 6.845 52.98 7.105 ; 
        END 
    END OUTN 
    OBS 
        LAYER li1 ;
            RECT 8.34 2.04 9.75 4.2 ; 
            RECT 8.34 11.89 9.75 14.05 ; 
            RECT 51.37 2.04 52.78 4.2 ; 
            RECT 51.37 11.89 52.78 14.05 ; 
            RECT 11.085 2.475 12.435 2.645 ; 
            RECT 11.01 0.125 11.18 2.15 ; 
            RECT 12.34 0.125 12.51 2.15 ; 
            RECT 13.79 5.635 16.16 5.805 ; 
            RECT 13.63 0.6 13.8 5.26 ; 
            RECT 14.26 1 14.43 5.26 ; 
            RECT 14.89 0.6 15.06 5.26 ; 
            RECT 15.52 1 15.69 5.26 ; 
            RECT 16.15 0.6 16.32 5.26 ; 
            RECT 17.44 3.135 20.49 3.305 ; 
            RECT 17.44 0.125 17.61 2.82 ; 
            RECT 17.92 1 18.09 2.82 ; 
            RECT 18.4 0.125 18.57 2.82 ; 
            RECT 18.88 1 19.05 2.82 ; 
            RECT 19.36 0.125 19.53 2.82 ; 
            RECT 19.84 1 20.01 2.82 ; 
            RECT 20.32 0.125 20.49 2.82 ; 
            RECT 21.21 3.135 24.26 3.305 ; 
            RECT 21.21 0.6 21.38 2.82 ; 
            RECT 21.69 1 21.86 2.82 ; 
            RECT 22.17 0.6 22.34 2.82 ; 
            RECT 22.65 1 22.82 2.82 ; 
            RECT 23.13 0.6 23.3 2.82 ; 
            RECT 23.61 1 23.78 2.82 ; 
            RECT 24.09 0.6 24.26 2.82 ; 
            RECT 25.01 2.475 27.04 2.645 ; 
            RECT 24.98 0.125 25.15 2.15 ; 
            RECT 25.46 1 25.63 2.15 ; 
            RECT 25.94 0.125 26.11 2.15 ; 
            RECT 26.42 1 26.59 2.15 ; 
            RECT 26.9 0.125 27.07 2.15 ; 
            RECT 27.82 2.475 29.85 2.645 ; 
            RECT 27.79 0.6 27.96 2.15 ; 
            RECT 28.27 1 28.44 2.15 ; 
            RECT 28.75 0.6 28.92 2.15 ; 
            RECT 29.23 1 29.4 2.15 ; 
            RECT 29.71 0.6 29.88 2.15 ; 
            RECT 48.685 2.475 50.035 2.645 ; 
            RECT 49.94 0.125 50.11 2.15 ; 
            RECT 48.61 0.125 48.78 2.15 ; 
            RECT 44.96 5.635 47.33 5.805 ; 
            RECT 47.32 0.6 47.49 5.26 ; 
            RECT 46.69 1 46.86 5.26 ; 
            RECT 46.06 0.6 46.23 5.26 ; 
            RECT 45.43 1 45.6 5.26 ; 
            RECT 44.8 0.6 44.97 5.26 ; 
            RECT 40.63 3.135 43.68 3.305 ; 
            RECT 43.51 0.125 43.68 2.82 ; 
            RECT 43.03 1 43.2 2.82 ; 
            RECT 42.55 0.125 42.72 2.82 ; 
            RECT 42.07 1 42.24 2.82 ; 
            RECT 41.59 0.125 41.76 2.82 ; 
            RECT 41.11 1 41.28 2.82 ; 
            RECT 40.63 0.125 40.8 2.82 ; 
            RECT 36.86 3.135 39.91 3.305 ; 
            RECT 39.74 0.6 39.91 2.82 ; 
            RECT 39.26 1 39.43 2.82 ; 
            RECT 38.78 0.6 38.95 2.82 ; 
            RECT 38.3 1 38.47 2.82 ; 
            RECT 37.82 0.6 37.99 2.82 ; 
            RECT 37.34 1 37.51 2.82 ; 
            RECT 36.86 0.6 37.03 2.82 ; 
            RECT 34.08 2.475 36.11 2.645 ; 
            RECT 35.97 0.125 36.14 2.15 ; 
            RECT 35.49 1 35.66 2.15 ; 
            RECT 35.01 0.125 35.18 2.15 ; 
            RECT 34.53 1 34.7 2.15 ; 
            RECT 34.05 0.125 34.22 2.15 ; 
            RECT 31.27 2.475 33.3 2.645 ; 
            RECT 33.16 0.6 33.33 2.15 ; 
            RECT 32.68 1 32.85 2.15 ; 
            RECT 32.2 0.6 32.37 2.15 ; 
            RECT 31.72 1 31.89 2.15 ; 
            RECT 31.24 0.6 31.41 2.15 ; 
            RECT 10.95 0.125 50.17 0.415 ; 
            RECT 1.045 5.635 1.715 5.805 ; 
            RECT 0.98 0.125 1.15 5.26 ; 
            RECT 1.61 1 1.78 5.26 ; 
            RECT 2.585 5.635 6.995 5.805 ; 
            RECT 2.5 0.125 2.67 5.26 ; 
            RECT 3.13 1 3.3 5.26 ; 
            RECT 3.76 0.125 3.93 5.26 ; 
            RECT 4.39 1 4.56 5.26 ; 
            RECT 5.02 0.125 5.19 5.26 ; 
            RECT 5.65 1 5.82 5.26 ; 
            RECT 6.28 0.125 6.45 5.26 ; 
            RECT 6.91 1 7.08 5.26 ; 
            RECT 0.92 0.125 7.14 0.415 ; 
            RECT 22.86 10.145 23.19 10.315 ; 
            RECT 22.7 10.64 22.87 12.665 ; 
            RECT 23.18 10.64 23.35 11.79 ; 
            RECT 24.34 10.145 24.67 10.315 ; 
            RECT 24.18 10.64 24.35 12.665 ; 
            RECT 24.66 10.64 24.83 11.79 ; 
            RECT 25.84 10.145 26.85 10.315 ; 
            RECT 25.78 10.64 25.95 12.665 ; 
            RECT 26.26 10.64 26.43 11.79 ; 
            RECT 26.74 10.64 26.91 12.665 ; 
            RECT 27.66 10.145 29.69 10.315 ; 
            RECT 27.63 10.64 27.8 12.665 ; 
            RECT 28.11 10.64 28.28 11.79 ; 
            RECT 28.59 10.64 28.76 12.665 ; 
            RECT 29.07 10.64 29.24 11.79 ; 
            RECT 29.55 10.64 29.72 12.665 ; 
            RECT 37.93 10.145 38.26 10.315 ; 
            RECT 38.25 10.64 38.42 12.665 ; 
            RECT 37.77 10.64 37.94 11.79 ; 
            RECT 36.45 10.145 36.78 10.315 ; 
            RECT 36.77 10.64 36.94 12.665 ; 
            RECT 36.29 10.64 36.46 11.79 ; 
            RECT 34.27 10.145 35.28 10.315 ; 
            RECT 35.17 10.64 35.34 12.665 ; 
            RECT 34.69 10.64 34.86 11.79 ; 
            RECT 34.21 10.64 34.38 12.665 ; 
            RECT 31.43 10.145 33.46 10.315 ; 
            RECT 33.32 10.64 33.49 12.665 ; 
            RECT 32.84 10.64 33.01 11.79 ; 
            RECT 32.36 10.64 32.53 12.665 ; 
            RECT 31.88 10.64 32.05 11.79 ; 
            RECT 31.4 10.64 31.57 12.665 ; 
            RECT 22.64 12.375 38.48 12.665 ; 
        LAYER met1 ;
            RECT 8.39 2.075 9.7 4.165 ; 
            RECT 8.39 11.925 9.7 14.015 ; 
            RECT 8.39 11.925 9.7 14.015 ; 
            RECT 8.39 12.375 22.64 12.665 ; 
            RECT 51.42 2.075 52.73 4.165 ; 
            RECT 51.42 11.925 52.73 14.015 ; 
            RECT 51.42 11.925 52.73 14.015 ; 
            RECT 38.48 12.375 52.73 12.665 ; 
            RECT 11.075 2.43 12.445 2.69 ; 
            RECT 13.57 0.555 16.38 0.815 ; 
            RECT 13.6 0.955 15.75 1.215 ; 
            RECT 13.75 5.59 16.2 5.85 ; 
            RECT 17.6 0.955 20.07 1.215 ; 
            RECT 17.38 3.09 20.55 3.35 ; 
            RECT 21.15 0.555 24.32 0.815 ; 
            RECT 21.2 0.955 23.84 1.215 ; 
            RECT 21.15 3.09 24.32 3.35 ; 
            RECT 25.2 0.955 26.65 1.215 ; 
            RECT 24.98 2.43 27.07 2.69 ; 
            RECT 27.73 0.555 29.94 0.815 ; 
            RECT 28 0.955 29.46 1.215 ; 
            RECT 27.79 2.43 29.88 2.69 ; 
            RECT 48.675 2.43 50.045 2.69 ; 
            RECT 44.74 0.555 47.55 0.815 ; 
            RECT 45.37 0.955 47.52 1.215 ; 
            RECT 44.92 5.59 47.37 5.85 ; 
            RECT 41.05 0.955 43.52 1.215 ; 
            RECT 40.57 3.09 43.74 3.35 ; 
            RECT 36.8 0.555 39.97 0.815 ; 
            RECT 37.28 0.955 39.92 1.215 ; 
            RECT 36.8 3.09 39.97 3.35 ; 
            RECT 34.47 0.955 35.92 1.215 ; 
            RECT 34.05 2.43 36.14 2.69 ; 
            RECT 31.18 0.555 33.39 0.815 ; 
            RECT 31.66 0.955 33.12 1.215 ; 
            RECT 31.24 2.43 33.33 2.69 ; 
            RECT 10.95 0.125 50.17 0.415 ; 
            RECT 1.2 0.955 1.84 1.215 ; 
            RECT 1.055 5.59 1.705 5.85 ; 
            RECT 2.8 0.955 7.14 1.215 ; 
            RECT 2.665 5.59 6.915 5.85 ; 
            RECT 0.92 0.125 7.14 0.415 ; 
            RECT 22.8 11.575 23.41 11.835 ; 
            RECT 22.88 10.1 23.52 10.36 ; 
            RECT 24.4 11.575 24.89 11.835 ; 
            RECT 24.36 10.1 25.12 10.36 ; 
            RECT 26 11.575 26.49 11.835 ; 
            RECT 25.84 10.1 26.85 10.36 ; 
            RECT 27.6 11.575 29.3 11.835 ; 
            RECT 27.63 10.1 29.72 10.36 ; 
            RECT 37.71 11.575 38.32 11.835 ; 
            RECT 37.6 10.1 38.24 10.36 ; 
            RECT 36.23 11.575 36.72 11.835 ; 
            RECT 36 10.1 36.76 10.36 ; 
            RECT 34.63 11.575 35.12 11.835 ; 
            RECT 34.27 10.1 35.28 10.36 ; 
            RECT 31.82 11.575 33.52 11.835 ; 
            RECT 31.4 10.1 33.49 10.36 ; 
            RECT 22.64 12.375 38.48 12.665 ; 
            RECT 17.6 8.045 43.52 8.305 ; 
            RECT 21.2 6.045 28.72 6.305 ; 
            RECT 39.2 6.445 52.235 6.705 ; 
            RECT 8.885 6.445 21.92 6.705 ; 
            RECT 32.4 6.045 39.92 6.305 ; 
            RECT 2.8 7.645 46.72 7.905 ; 
            RECT 24.4 8.845 32.32 9.105 ; 
            RECT 28.8 9.245 36.72 9.505 ; 
            RECT 0 8.445 61.12 8.705 ; 
            RECT 0 9.645 61.12 9.905 ; 
        LAYER met2 ;
            RECT 11.23 2.4 11.49 6.735 ; 
            RECT 13.63 0.925 13.89 6.735 ; 
            RECT 14.03 5.56 14.29 6.335 ; 
            RECT 14.43 0.525 14.69 7.935 ; 
            RECT 17.63 0.925 17.89 8.335 ; 
            RECT 18.03 3.06 18.29 7.535 ; 
            RECT 21.23 0.925 21.49 6.335 ; 
            RECT 21.63 3.06 21.89 6.735 ; 
            RECT 22.03 0.525 22.29 8.335 ; 
            RECT 25.23 0.925 25.49 7.135 ; 
            RECT 25.63 2.4 25.89 9.535 ; 
            RECT 28.03 0.925 28.29 9.535 ; 
            RECT 28.43 0.525 28.69 6.335 ; 
            RECT 28.83 2.4 29.09 9.535 ; 
            RECT 49.63 2.4 49.89 6.735 ; 
            RECT 47.23 0.925 47.49 6.735 ; 
            RECT 46.83 5.56 47.09 6.335 ; 
            RECT 46.43 0.525 46.69 7.935 ; 
            RECT 43.23 0.925 43.49 8.335 ; 
            RECT 42.83 3.06 43.09 7.535 ; 
            RECT 39.63 0.925 39.89 6.335 ; 
            RECT 39.23 3.06 39.49 6.735 ; 
            RECT 38.83 0.525 39.09 8.335 ; 
            RECT 35.63 0.925 35.89 7.135 ; 
            RECT 35.23 2.4 35.49 9.535 ; 
            RECT 32.83 0.925 33.09 9.535 ; 
            RECT 32.43 0.525 32.69 6.335 ; 
            RECT 32.03 2.4 32.29 9.535 ; 
            RECT 1.23 0.925 1.49 6.735 ; 
            RECT 2.83 0.925 3.09 7.935 ; 
            RECT 3.23 5.56 3.49 6.735 ; 
            RECT 22.83 6.015 23.09 11.865 ; 
            RECT 23.23 7.215 23.49 10.39 ; 
            RECT 24.43 8.815 24.69 11.865 ; 
            RECT 24.83 7.215 25.09 10.39 ; 
            RECT 26.03 6.815 26.29 11.865 ; 
            RECT 26.43 8.815 26.69 10.39 ; 
            RECT 27.63 8.815 27.89 11.865 ; 
            RECT 28.83 8.815 29.09 10.39 ; 
            RECT 38.03 6.015 38.29 11.865 ; 
            RECT 37.63 7.215 37.89 10.39 ; 
            RECT 36.43 8.815 36.69 11.865 ; 
            RECT 36.03 7.215 36.29 10.39 ; 
            RECT 34.83 6.815 35.09 11.865 ; 
            RECT 34.43 8.815 34.69 10.39 ; 
            RECT 33.23 8.815 33.49 11.865 ; 
            RECT 32.03 8.815 32.29 10.39 ; 
            RECT 8.915 2.96 9.175 6.735 ; 
            RECT 51.945 2.96 52.205 6.735 ; 
            RECT 0.03 0.11 0.29 9.935 ; 
            RECT 60.83 0.11 61.09 9.935 ; 
    END 
END comparator 
END LIBRARY 

