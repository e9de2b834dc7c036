MACRO comparator ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 67.52 BY 14.25 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 8.39 12.375 59.13 12.665 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0 0.125 67.52 0.415 ; 
        END 
    END VSS 
    PIN CLK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.795 7.245 59.38 7.505 ; 
        END 
    END CLK 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 51.6 6.045 59.38 6.305 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.795 6.045 15.92 6.305 ; 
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
                RECT 0.795 6.845 29.52 7.105 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 38 6.845 59.38 7.105 ; 
        END 
    END OUTN 
    OBS 
        LAYER li1 ;
            RECT 8.34 2.04 9.75 4.2 ; 
            RECT 8.34 11.89 9.75 14.05 ; 
            RECT 57.77 2.04 59.18 4.2 ; 
            RECT 57.77 11.89 59.18 14.05 ; 
            RECT 11.07 2.475 13.78 2.645 ; 
            RECT 11.01 0.125 11.18 2.15 ; 
            RECT 12.34 0.125 12.51 2.15 ; 
            RECT 13.67 0.125 13.84 2.15 ; 
            RECT 15.12 5.635 17.49 5.805 ; 
            RECT 14.96 0.6 15.13 5.26 ; 
            RECT 15.59 1 15.76 5.26 ; 
            RECT 16.22 0.6 16.39 5.26 ; 
            RECT 16.85 1 17.02 5.26 ; 
            RECT 17.48 0.6 17.65 5.26 ; 
            RECT 18.91 3.135 22.64 3.305 ; 
            RECT 18.77 0.125 18.94 2.82 ; 
            RECT 19.25 1 19.42 2.82 ; 
            RECT 19.73 0.125 19.9 2.82 ; 
            RECT 20.21 1 20.38 2.82 ; 
            RECT 20.69 0.125 20.86 2.82 ; 
            RECT 21.17 1 21.34 2.82 ; 
            RECT 21.65 0.125 21.82 2.82 ; 
            RECT 22.13 1 22.3 2.82 ; 
            RECT 22.61 0.125 22.78 2.82 ; 
            RECT 23.64 3.135 27.37 3.305 ; 
            RECT 23.5 0.6 23.67 2.82 ; 
            RECT 23.98 1 24.15 2.82 ; 
            RECT 24.46 0.6 24.63 2.82 ; 
            RECT 24.94 1 25.11 2.82 ; 
            RECT 25.42 0.6 25.59 2.82 ; 
            RECT 25.9 1 26.07 2.82 ; 
            RECT 26.38 0.6 26.55 2.82 ; 
            RECT 26.86 1 27.03 2.82 ; 
            RECT 27.34 0.6 27.51 2.82 ; 
            RECT 28.26 2.475 30.29 2.645 ; 
            RECT 28.23 0.125 28.4 2.15 ; 
            RECT 28.71 1 28.88 2.15 ; 
            RECT 29.19 0.125 29.36 2.15 ; 
            RECT 29.67 1 29.84 2.15 ; 
            RECT 30.15 0.125 30.32 2.15 ; 
            RECT 31.07 2.475 33.1 2.645 ; 
            RECT 31.04 0.6 31.21 2.15 ; 
            RECT 31.52 1 31.69 2.15 ; 
            RECT 32 0.6 32.17 2.15 ; 
            RECT 32.48 1 32.65 2.15 ; 
            RECT 32.96 0.6 33.13 2.15 ; 
            RECT 53.74 2.475 56.45 2.645 ; 
            RECT 56.34 0.125 56.51 2.15 ; 
            RECT 55.01 0.125 55.18 2.15 ; 
            RECT 53.68 0.125 53.85 2.15 ; 
            RECT 50.03 5.635 52.4 5.805 ; 
            RECT 52.39 0.6 52.56 5.26 ; 
            RECT 51.76 1 51.93 5.26 ; 
            RECT 51.13 0.6 51.3 5.26 ; 
            RECT 50.5 1 50.67 5.26 ; 
            RECT 49.87 0.6 50.04 5.26 ; 
            RECT 44.88 3.135 48.61 3.305 ; 
            RECT 48.58 0.125 48.75 2.82 ; 
            RECT 48.1 1 48.27 2.82 ; 
            RECT 47.62 0.125 47.79 2.82 ; 
            RECT 47.14 1 47.31 2.82 ; 
            RECT 46.66 0.125 46.83 2.82 ; 
            RECT 46.18 1 46.35 2.82 ; 
            RECT 45.7 0.125 45.87 2.82 ; 
            RECT 45.22 1 45.39 2.82 ; 
            RECT 44.74 0.125 44.91 2.82 ; 
            RECT 40.15 3.135 43.88 3.305 ; 
            RECT 43.85 0.6 44.02 2.82 ; 
            RECT 43.37 1 43.54 2.82 ; 
            RECT 42.89 0.6 43.06 2.82 ; 
            RECT 42.41 1 42.58 2.82 ; 
            RECT 41.93 0.6 42.1 2.82 ; 
            RECT 41.45 1 41.62 2.82 ; 
            RECT 40.97 0.6 41.14 2.82 ; 
            RECT 40.49 1 40.66 2.82 ; 
            RECT 40.01 0.6 40.18 2.82 ; 
            RECT 37.23 2.475 39.26 2.645 ; 
            RECT 39.12 0.125 39.29 2.15 ; 
            RECT 38.64 1 38.81 2.15 ; 
            RECT 38.16 0.125 38.33 2.15 ; 
            RECT 37.68 1 37.85 2.15 ; 
            RECT 37.2 0.125 37.37 2.15 ; 
            RECT 34.42 2.475 36.45 2.645 ; 
            RECT 36.31 0.6 36.48 2.15 ; 
            RECT 35.83 1 36 2.15 ; 
            RECT 35.35 0.6 35.52 2.15 ; 
            RECT 34.87 1 35.04 2.15 ; 
            RECT 34.39 0.6 34.56 2.15 ; 
            RECT 10.95 0.125 56.57 0.415 ; 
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
            RECT 26.06 10.145 26.39 10.315 ; 
            RECT 25.9 10.64 26.07 12.665 ; 
            RECT 26.38 10.64 26.55 11.79 ; 
            RECT 27.54 10.145 27.87 10.315 ; 
            RECT 27.38 10.64 27.55 12.665 ; 
            RECT 27.86 10.64 28.03 11.79 ; 
            RECT 29.04 10.145 30.05 10.315 ; 
            RECT 28.98 10.64 29.15 12.665 ; 
            RECT 29.46 10.64 29.63 11.79 ; 
            RECT 29.94 10.64 30.11 12.665 ; 
            RECT 30.86 10.145 32.89 10.315 ; 
            RECT 30.83 10.64 31 12.665 ; 
            RECT 31.31 10.64 31.48 11.79 ; 
            RECT 31.79 10.64 31.96 12.665 ; 
            RECT 32.27 10.64 32.44 11.79 ; 
            RECT 32.75 10.64 32.92 12.665 ; 
            RECT 41.13 10.145 41.46 10.315 ; 
            RECT 41.45 10.64 41.62 12.665 ; 
            RECT 40.97 10.64 41.14 11.79 ; 
            RECT 39.65 10.145 39.98 10.315 ; 
            RECT 39.97 10.64 40.14 12.665 ; 
            RECT 39.49 10.64 39.66 11.79 ; 
            RECT 37.47 10.145 38.48 10.315 ; 
            RECT 38.37 10.64 38.54 12.665 ; 
            RECT 37.89 10.64 38.06 11.79 ; 
            RECT 37.41 10.64 37.58 12.665 ; 
            RECT 34.63 10.145 36.66 10.315 ; 
            RECT 36.52 10.64 36.69 12.665 ; 
            RECT 36.04 10.64 36.21 11.79 ; 
            RECT 35.56 10.64 35.73 12.665 ; 
            RECT 35.08 10.64 35.25 11.79 ; 
            RECT 34.6 10.64 34.77 12.665 ; 
            RECT 25.84 12.375 41.68 12.665 ; 
        LAYER met1 ;
            RECT 8.39 2.075 9.7 4.165 ; 
            RECT 8.39 11.925 9.7 14.015 ; 
            RECT 8.39 11.925 9.7 14.015 ; 
            RECT 8.39 12.375 25.84 12.665 ; 
            RECT 57.82 2.075 59.13 4.165 ; 
            RECT 57.82 11.925 59.13 14.015 ; 
            RECT 57.82 11.925 59.13 14.015 ; 
            RECT 41.68 12.375 59.13 12.665 ; 
            RECT 11.02 2.43 13.83 2.69 ; 
            RECT 14.9 0.555 17.71 0.815 ; 
            RECT 15.2 0.955 17.08 1.215 ; 
            RECT 15.08 5.59 17.53 5.85 ; 
            RECT 18.8 0.955 22.36 1.215 ; 
            RECT 19.01 3.09 22.54 3.35 ; 
            RECT 23.44 0.555 27.57 0.815 ; 
            RECT 23.6 0.955 27.09 1.215 ; 
            RECT 23.74 3.09 27.27 3.35 ; 
            RECT 28.4 0.955 29.9 1.215 ; 
            RECT 28.23 2.43 30.32 2.69 ; 
            RECT 30.98 0.555 33.19 0.815 ; 
            RECT 31.2 0.955 32.71 1.215 ; 
            RECT 31.04 2.43 33.13 2.69 ; 
            RECT 53.69 2.43 56.5 2.69 ; 
            RECT 49.81 0.555 52.62 0.815 ; 
            RECT 50.44 0.955 52.32 1.215 ; 
            RECT 49.99 5.59 52.44 5.85 ; 
            RECT 45.16 0.955 48.72 1.215 ; 
            RECT 44.98 3.09 48.51 3.35 ; 
            RECT 39.95 0.555 44.08 0.815 ; 
            RECT 40.43 0.955 43.92 1.215 ; 
            RECT 40.25 3.09 43.78 3.35 ; 
            RECT 37.62 0.955 39.12 1.215 ; 
            RECT 37.2 2.43 39.29 2.69 ; 
            RECT 34.33 0.555 36.54 0.815 ; 
            RECT 34.81 0.955 36.32 1.215 ; 
            RECT 34.39 2.43 36.48 2.69 ; 
            RECT 10.95 0.125 56.57 0.415 ; 
            RECT 1.2 0.955 1.84 1.215 ; 
            RECT 1.055 5.59 1.705 5.85 ; 
            RECT 2.8 0.955 7.14 1.215 ; 
            RECT 2.665 5.59 6.915 5.85 ; 
            RECT 0.92 0.125 7.14 0.415 ; 
            RECT 26 11.575 26.61 11.835 ; 
            RECT 26.08 10.1 26.72 10.36 ; 
            RECT 27.6 11.575 28.09 11.835 ; 
            RECT 27.56 10.1 28.32 10.36 ; 
            RECT 29.2 11.575 29.69 11.835 ; 
            RECT 29.04 10.1 30.05 10.36 ; 
            RECT 30.8 11.575 32.5 11.835 ; 
            RECT 30.83 10.1 32.92 10.36 ; 
            RECT 40.91 11.575 41.52 11.835 ; 
            RECT 40.8 10.1 41.44 10.36 ; 
            RECT 39.43 11.575 39.92 11.835 ; 
            RECT 39.2 10.1 39.96 10.36 ; 
            RECT 37.83 11.575 38.32 11.835 ; 
            RECT 37.47 10.1 38.48 10.36 ; 
            RECT 35.02 11.575 36.72 11.835 ; 
            RECT 34.6 10.1 36.69 10.36 ; 
            RECT 25.84 12.375 41.68 12.665 ; 
            RECT 18.8 8.045 48.72 8.305 ; 
            RECT 23.6 6.045 31.92 6.305 ; 
            RECT 43.2 6.445 58.635 6.705 ; 
            RECT 8.885 6.445 24.32 6.705 ; 
            RECT 35.6 6.045 43.92 6.305 ; 
            RECT 2.8 7.645 51.52 7.905 ; 
            RECT 27.6 8.845 35.52 9.105 ; 
            RECT 32 9.245 39.92 9.505 ; 
            RECT 0 8.445 67.52 8.705 ; 
            RECT 0 9.645 67.52 9.905 ; 
        LAYER met2 ;
            RECT 11.23 2.4 11.49 6.735 ; 
            RECT 15.23 0.925 15.49 6.735 ; 
            RECT 15.63 5.56 15.89 6.335 ; 
            RECT 16.03 0.525 16.29 7.935 ; 
            RECT 18.83 0.925 19.09 8.335 ; 
            RECT 19.23 3.06 19.49 7.535 ; 
            RECT 23.63 0.925 23.89 6.335 ; 
            RECT 24.03 3.06 24.29 6.735 ; 
            RECT 24.43 0.525 24.69 8.335 ; 
            RECT 28.43 0.925 28.69 7.135 ; 
            RECT 28.83 2.4 29.09 9.535 ; 
            RECT 31.23 0.925 31.49 9.535 ; 
            RECT 31.63 0.525 31.89 6.335 ; 
            RECT 32.03 2.4 32.29 9.535 ; 
            RECT 56.03 2.4 56.29 6.735 ; 
            RECT 52.03 0.925 52.29 6.735 ; 
            RECT 51.63 5.56 51.89 6.335 ; 
            RECT 51.23 0.525 51.49 7.935 ; 
            RECT 48.43 0.925 48.69 8.335 ; 
            RECT 48.03 3.06 48.29 7.535 ; 
            RECT 43.63 0.925 43.89 6.335 ; 
            RECT 43.23 3.06 43.49 6.735 ; 
            RECT 42.83 0.525 43.09 8.335 ; 
            RECT 38.83 0.925 39.09 7.135 ; 
            RECT 38.43 2.4 38.69 9.535 ; 
            RECT 36.03 0.925 36.29 9.535 ; 
            RECT 35.63 0.525 35.89 6.335 ; 
            RECT 35.23 2.4 35.49 9.535 ; 
            RECT 1.23 0.925 1.49 6.735 ; 
            RECT 2.83 0.925 3.09 7.935 ; 
            RECT 3.23 5.56 3.49 6.735 ; 
            RECT 26.03 6.015 26.29 11.865 ; 
            RECT 26.43 7.215 26.69 10.39 ; 
            RECT 27.63 8.815 27.89 11.865 ; 
            RECT 28.03 7.215 28.29 10.39 ; 
            RECT 29.23 6.815 29.49 11.865 ; 
            RECT 29.63 8.815 29.89 10.39 ; 
            RECT 30.83 8.815 31.09 11.865 ; 
            RECT 32.03 8.815 32.29 10.39 ; 
            RECT 41.23 6.015 41.49 11.865 ; 
            RECT 40.83 7.215 41.09 10.39 ; 
            RECT 39.63 8.815 39.89 11.865 ; 
            RECT 39.23 7.215 39.49 10.39 ; 
            RECT 38.03 6.815 38.29 11.865 ; 
            RECT 37.63 8.815 37.89 10.39 ; 
            RECT 36.43 8.815 36.69 11.865 ; 
            RECT 35.23 8.815 35.49 10.39 ; 
            RECT 8.915 2.96 9.175 6.735 ; 
            RECT 58.345 2.96 58.605 6.735 ; 
            RECT 0.03 0.11 0.29 9.935 ; 
            RECT 67.23 0.11 67.49 9.935 ; 
    END 
END comparator 
END LIBRARY 

