MACRO comparator ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 41.97 BY 13.85 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 11.62 11.575 41.72 11.865 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0 0.125 37.15 0.415 ; 
        END 
    END VSS 
    PIN CLK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 12.4 8.045 41.97 8.305 ; 
        END 
    END CLK 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0 6.845 9.12 7.105 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0 6.445 13.52 6.705 ; 
        END 
    END INN 
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0 6.045 3.52 6.305 ; 
        END 
    END IBIAS 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 29.2 6.845 41.97 7.105 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 27.6 7.645 41.97 7.905 ; 
        END 
    END OUTN 
    OBS 
        LAYER li1 ;
            RECT 38.35 1.64 39.76 3.8 ; 
            RECT 38.35 11.49 39.76 13.65 ; 
            RECT 40.36 1.64 41.77 3.8 ; 
            RECT 40.36 11.49 41.77 13.65 ; 
            RECT 1.085 5.635 1.755 5.805 ; 
            RECT 1.02 0.125 1.19 5.26 ; 
            RECT 1.65 1 1.82 5.26 ; 
            RECT 2.665 5.635 7.075 5.805 ; 
            RECT 2.58 0.125 2.75 5.26 ; 
            RECT 3.21 1 3.38 5.26 ; 
            RECT 3.84 0.125 4.01 5.26 ; 
            RECT 4.47 1 4.64 5.26 ; 
            RECT 5.1 0.125 5.27 5.26 ; 
            RECT 5.73 1 5.9 5.26 ; 
            RECT 6.36 0.125 6.53 5.26 ; 
            RECT 6.99 1 7.16 5.26 ; 
            RECT 8.44 5.635 10.81 5.805 ; 
            RECT 8.28 0.6 8.45 5.26 ; 
            RECT 8.91 1 9.08 5.26 ; 
            RECT 9.54 0.6 9.71 5.26 ; 
            RECT 10.17 1 10.34 5.26 ; 
            RECT 10.8 0.6 10.97 5.26 ; 
            RECT 11.85 5.635 14.22 5.805 ; 
            RECT 11.69 0.6 11.86 5.26 ; 
            RECT 12.32 1 12.49 5.26 ; 
            RECT 12.95 0.6 13.12 5.26 ; 
            RECT 13.58 1 13.75 5.26 ; 
            RECT 14.21 0.6 14.38 5.26 ; 
            RECT 15.81 3.135 17.84 3.305 ; 
            RECT 15.78 0.6 15.95 2.82 ; 
            RECT 16.26 1 16.43 2.82 ; 
            RECT 16.74 0.6 16.91 2.82 ; 
            RECT 17.22 1 17.39 2.82 ; 
            RECT 17.7 0.6 17.87 2.82 ; 
            RECT 18.62 3.135 20.65 3.305 ; 
            RECT 18.59 0.6 18.76 2.82 ; 
            RECT 19.07 1 19.24 2.82 ; 
            RECT 19.55 0.6 19.72 2.82 ; 
            RECT 20.03 1 20.2 2.82 ; 
            RECT 20.51 0.6 20.68 2.82 ; 
            RECT 21.54 3.135 25.27 3.305 ; 
            RECT 21.4 0.125 21.57 2.82 ; 
            RECT 21.88 1 22.05 2.82 ; 
            RECT 22.36 0.125 22.53 2.82 ; 
            RECT 22.84 1 23.01 2.82 ; 
            RECT 23.32 0.125 23.49 2.82 ; 
            RECT 23.8 1 23.97 2.82 ; 
            RECT 24.28 0.125 24.45 2.82 ; 
            RECT 24.76 1 24.93 2.82 ; 
            RECT 25.24 0.125 25.41 2.82 ; 
            RECT 26.16 2.475 28.19 2.645 ; 
            RECT 26.13 0.6 26.3 2.15 ; 
            RECT 26.61 1 26.78 2.15 ; 
            RECT 27.09 0.6 27.26 2.15 ; 
            RECT 27.57 1 27.74 2.15 ; 
            RECT 28.05 0.6 28.22 2.15 ; 
            RECT 29.41 2.475 31.44 2.645 ; 
            RECT 29.38 0.6 29.55 2.15 ; 
            RECT 29.86 1 30.03 2.15 ; 
            RECT 30.34 0.6 30.51 2.15 ; 
            RECT 30.82 1 30.99 2.15 ; 
            RECT 31.3 0.6 31.47 2.15 ; 
            RECT 32.22 2.475 34.25 2.645 ; 
            RECT 32.19 0.125 32.36 2.15 ; 
            RECT 32.67 1 32.84 2.15 ; 
            RECT 33.15 0.125 33.32 2.15 ; 
            RECT 33.63 1 33.8 2.15 ; 
            RECT 34.11 0.125 34.28 2.15 ; 
            RECT 35.03 2.475 37.06 2.645 ; 
            RECT 35 0.125 35.17 2.15 ; 
            RECT 35.48 1 35.65 2.15 ; 
            RECT 35.96 0.125 36.13 2.15 ; 
            RECT 36.44 1 36.61 2.15 ; 
            RECT 36.92 0.125 37.09 2.15 ; 
            RECT 0.96 0.125 37.15 0.415 ; 
            RECT 1.065 9.345 5.135 9.515 ; 
            RECT 1.02 9.84 1.19 11.865 ; 
            RECT 2.35 9.84 2.52 11.865 ; 
            RECT 3.68 9.84 3.85 11.865 ; 
            RECT 5.01 9.84 5.18 11.865 ; 
            RECT 5.945 9.345 10.015 9.515 ; 
            RECT 5.9 9.84 6.07 11.865 ; 
            RECT 7.23 9.84 7.4 11.865 ; 
            RECT 8.56 9.84 8.73 11.865 ; 
            RECT 9.89 9.84 10.06 11.865 ; 
            RECT 0.96 11.575 10.12 11.865 ; 
            RECT 11.84 9.345 12.17 9.515 ; 
            RECT 11.68 9.84 11.85 11.865 ; 
            RECT 12.16 9.84 12.33 10.99 ; 
            RECT 13.54 9.345 13.87 9.515 ; 
            RECT 13.38 9.84 13.55 11.865 ; 
            RECT 13.86 9.84 14.03 10.99 ; 
            RECT 15.12 9.345 18.85 9.515 ; 
            RECT 14.98 9.84 15.15 11.865 ; 
            RECT 15.46 9.84 15.63 10.99 ; 
            RECT 15.94 9.84 16.11 11.865 ; 
            RECT 16.42 9.84 16.59 10.99 ; 
            RECT 16.9 9.84 17.07 11.865 ; 
            RECT 17.38 9.84 17.55 10.99 ; 
            RECT 17.86 9.84 18.03 11.865 ; 
            RECT 18.34 9.84 18.51 10.99 ; 
            RECT 18.82 9.84 18.99 11.865 ; 
            RECT 19.85 9.345 23.58 9.515 ; 
            RECT 19.71 9.84 19.88 11.865 ; 
            RECT 20.19 9.84 20.36 10.99 ; 
            RECT 20.67 9.84 20.84 11.865 ; 
            RECT 21.15 9.84 21.32 10.99 ; 
            RECT 21.63 9.84 21.8 11.865 ; 
            RECT 22.11 9.84 22.28 10.99 ; 
            RECT 22.59 9.84 22.76 11.865 ; 
            RECT 23.07 9.84 23.24 10.99 ; 
            RECT 23.55 9.84 23.72 11.865 ; 
            RECT 24.6 9.345 24.93 9.515 ; 
            RECT 24.44 9.84 24.61 11.865 ; 
            RECT 24.92 9.84 25.09 10.99 ; 
            RECT 25.97 9.345 26.3 9.515 ; 
            RECT 25.81 9.84 25.98 11.865 ; 
            RECT 26.29 9.84 26.46 10.99 ; 
            RECT 27.44 9.345 28.45 9.515 ; 
            RECT 27.38 9.84 27.55 11.865 ; 
            RECT 27.86 9.84 28.03 10.99 ; 
            RECT 28.34 9.84 28.51 11.865 ; 
            RECT 29.29 9.345 30.3 9.515 ; 
            RECT 29.23 9.84 29.4 11.865 ; 
            RECT 29.71 9.84 29.88 10.99 ; 
            RECT 30.19 9.84 30.36 11.865 ; 
            RECT 11.62 11.575 30.42 11.865 ; 
        LAYER met1 ;
            RECT 38.4 1.675 39.71 3.765 ; 
            RECT 38.4 11.525 39.71 13.615 ; 
            RECT 40.41 1.675 41.72 3.765 ; 
            RECT 40.41 11.525 41.72 13.615 ; 
            RECT 38.4 11.525 39.71 13.615 ; 
            RECT 40.41 11.525 41.72 13.615 ; 
            RECT 0 11.575 10.12 11.865 ; 
            RECT 1.555 0.955 1.955 1.215 ; 
            RECT 1.095 5.59 1.92 5.85 ; 
            RECT 2.8 0.955 7.22 1.215 ; 
            RECT 2.745 5.59 6.995 5.85 ; 
            RECT 8.22 0.555 11.03 0.815 ; 
            RECT 8.4 0.955 10.4 1.215 ; 
            RECT 8.4 5.59 10.85 5.85 ; 
            RECT 11.63 0.555 14.72 0.815 ; 
            RECT 12.26 0.955 13.81 1.215 ; 
            RECT 11.81 5.59 14.26 5.85 ; 
            RECT 15.72 0.555 17.93 0.815 ; 
            RECT 16 0.955 17.45 1.215 ; 
            RECT 15.78 3.09 17.87 3.35 ; 
            RECT 18.53 0.555 20.74 0.815 ; 
            RECT 18.8 0.955 20.26 1.215 ; 
            RECT 18.59 3.09 20.68 3.35 ; 
            RECT 21.6 0.955 24.99 1.215 ; 
            RECT 21.64 3.09 25.17 3.35 ; 
            RECT 26.07 0.555 28.72 0.815 ; 
            RECT 26.55 0.955 27.8 1.215 ; 
            RECT 26.13 2.43 28.22 2.69 ; 
            RECT 29.32 0.555 31.53 0.815 ; 
            RECT 29.6 0.955 31.05 1.215 ; 
            RECT 29.38 2.43 31.47 2.69 ; 
            RECT 32.4 0.955 33.86 1.215 ; 
            RECT 32.19 2.43 34.28 2.69 ; 
            RECT 35.2 0.955 36.67 1.215 ; 
            RECT 35 2.43 37.09 2.69 ; 
            RECT 0.96 0.125 37.15 0.415 ; 
            RECT 1.155 9.3 5.045 9.56 ; 
            RECT 6 9.3 9.925 9.56 ; 
            RECT 0.96 11.575 10.12 11.865 ; 
            RECT 11.995 10.775 12.395 11.035 ; 
            RECT 11.86 9.3 12.72 9.56 ; 
            RECT 13.6 10.775 14.09 11.035 ; 
            RECT 13.56 9.3 14.32 9.56 ; 
            RECT 15.2 10.775 18.57 11.035 ; 
            RECT 15.22 9.3 18.75 9.56 ; 
            RECT 20 10.775 23.3 11.035 ; 
            RECT 19.95 9.3 23.48 9.56 ; 
            RECT 24.4 10.775 25.15 11.035 ; 
            RECT 24.62 9.3 25.12 9.56 ; 
            RECT 26 10.775 26.52 11.035 ; 
            RECT 25.99 9.3 26.72 9.56 ; 
            RECT 27.6 10.775 28.09 11.035 ; 
            RECT 27.44 9.3 28.45 9.56 ; 
            RECT 29.2 10.775 29.94 11.035 ; 
            RECT 29.29 9.3 30.3 9.56 ; 
            RECT 11.62 11.575 30.42 11.865 ; 
            RECT 16.8 7.645 21.92 7.905 ; 
            RECT 18.8 8.845 30.72 9.105 ; 
            RECT 1.2 7.245 39.215 7.505 ; 
            RECT 6 6.045 41.225 6.305 ; 
            RECT 12 6.845 28.72 7.105 ; 
            RECT 2.8 7.645 14.72 7.905 ; 
            RECT 15.6 6.445 35.92 6.705 ; 
            RECT 13.6 8.445 33.12 8.705 ; 
        LAYER met2 ;
            RECT 0.03 0.11 0.29 11.88 ; 
            RECT 1.63 0.925 1.89 6.335 ; 
            RECT 2.83 0.925 3.09 7.935 ; 
            RECT 3.23 5.56 3.49 6.335 ; 
            RECT 8.43 0.925 8.69 7.535 ; 
            RECT 8.83 5.56 9.09 7.135 ; 
            RECT 9.23 0.525 9.49 7.935 ; 
            RECT 12.83 0.925 13.09 6.335 ; 
            RECT 13.23 5.56 13.49 6.735 ; 
            RECT 14.43 0.525 14.69 7.935 ; 
            RECT 16.03 0.925 16.29 7.135 ; 
            RECT 16.43 3.06 16.69 7.535 ; 
            RECT 16.83 0.525 17.09 7.935 ; 
            RECT 18.83 0.925 19.09 9.135 ; 
            RECT 19.23 3.06 19.49 6.335 ; 
            RECT 19.63 0.525 19.89 7.935 ; 
            RECT 21.63 0.925 21.89 7.935 ; 
            RECT 22.03 3.06 22.29 8.335 ; 
            RECT 26.83 0.925 27.09 8.735 ; 
            RECT 27.23 2.4 27.49 6.735 ; 
            RECT 28.43 0.525 28.69 7.135 ; 
            RECT 29.63 0.925 29.89 6.735 ; 
            RECT 30.03 2.4 30.29 8.735 ; 
            RECT 30.43 0.525 30.69 9.135 ; 
            RECT 32.43 0.925 32.69 7.935 ; 
            RECT 32.83 2.4 33.09 8.735 ; 
            RECT 35.23 0.925 35.49 7.135 ; 
            RECT 35.63 2.4 35.89 6.735 ; 
            RECT 1.23 7.215 1.49 9.59 ; 
            RECT 6.03 6.015 6.29 9.59 ; 
            RECT 12.03 6.815 12.29 11.065 ; 
            RECT 12.43 8.015 12.69 9.59 ; 
            RECT 13.63 8.415 13.89 11.065 ; 
            RECT 14.03 8.015 14.29 9.59 ; 
            RECT 15.23 8.415 15.49 11.065 ; 
            RECT 15.63 6.415 15.89 9.59 ; 
            RECT 20.03 6.415 20.29 11.065 ; 
            RECT 20.43 8.415 20.69 9.59 ; 
            RECT 24.43 6.415 24.69 11.065 ; 
            RECT 24.83 8.015 25.09 9.59 ; 
            RECT 26.03 8.815 26.29 11.065 ; 
            RECT 26.43 8.015 26.69 9.59 ; 
            RECT 27.63 7.615 27.89 11.065 ; 
            RECT 28.03 8.415 28.29 9.59 ; 
            RECT 29.23 6.815 29.49 11.065 ; 
            RECT 29.63 6.415 29.89 9.59 ; 
            RECT 38.925 2.56 39.185 7.535 ; 
            RECT 40.935 2.56 41.195 6.335 ; 
    END 
END comparator 
END LIBRARY 

