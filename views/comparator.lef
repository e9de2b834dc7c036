MACRO comparator ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 64.8 BY 14.45 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.25 12.775 64.55 13.065 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 2.04 0.125 62.76 0.415 ; 
        END 
    END VSS 
    PIN CLK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0 7.245 64.8 7.505 ; 
        END 
    END CLK 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 50.24 6.045 64.8 6.305 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0 6.045 14.56 6.305 ; 
        END 
    END INN 
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0 7.645 5.36 7.905 ; 
        END 
    END IBIAS 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0 6.845 27.36 7.105 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 37.44 6.845 64.8 7.105 ; 
        END 
    END OUTN 
    OBS 
        LAYER li1 ;
            RECT 0.2 2.24 1.61 4.4 ; 
            RECT 0.2 12.09 1.61 14.25 ; 
            RECT 63.19 2.24 64.6 4.4 ; 
            RECT 63.19 12.09 64.6 14.25 ; 
            RECT 9.75 2.475 12.46 2.645 ; 
            RECT 9.69 0.125 9.86 2.15 ; 
            RECT 11.02 0.125 11.19 2.15 ; 
            RECT 12.35 0.125 12.52 2.15 ; 
            RECT 13.8 5.635 16.17 5.805 ; 
            RECT 13.64 0.6 13.81 5.26 ; 
            RECT 14.27 1 14.44 5.26 ; 
            RECT 14.9 0.6 15.07 5.26 ; 
            RECT 15.53 1 15.7 5.26 ; 
            RECT 16.16 0.6 16.33 5.26 ; 
            RECT 17.59 3.135 21.32 3.305 ; 
            RECT 17.45 0.125 17.62 2.82 ; 
            RECT 17.93 1 18.1 2.82 ; 
            RECT 18.41 0.125 18.58 2.82 ; 
            RECT 18.89 1 19.06 2.82 ; 
            RECT 19.37 0.125 19.54 2.82 ; 
            RECT 19.85 1 20.02 2.82 ; 
            RECT 20.33 0.125 20.5 2.82 ; 
            RECT 20.81 1 20.98 2.82 ; 
            RECT 21.29 0.125 21.46 2.82 ; 
            RECT 22.32 3.135 26.05 3.305 ; 
            RECT 22.18 0.6 22.35 2.82 ; 
            RECT 22.66 1 22.83 2.82 ; 
            RECT 23.14 0.6 23.31 2.82 ; 
            RECT 23.62 1 23.79 2.82 ; 
            RECT 24.1 0.6 24.27 2.82 ; 
            RECT 24.58 1 24.75 2.82 ; 
            RECT 25.06 0.6 25.23 2.82 ; 
            RECT 25.54 1 25.71 2.82 ; 
            RECT 26.02 0.6 26.19 2.82 ; 
            RECT 26.94 2.475 28.97 2.645 ; 
            RECT 26.91 0.125 27.08 2.15 ; 
            RECT 27.39 1 27.56 2.15 ; 
            RECT 27.87 0.125 28.04 2.15 ; 
            RECT 28.35 1 28.52 2.15 ; 
            RECT 28.83 0.125 29 2.15 ; 
            RECT 29.75 2.475 31.78 2.645 ; 
            RECT 29.72 0.6 29.89 2.15 ; 
            RECT 30.2 1 30.37 2.15 ; 
            RECT 30.68 0.6 30.85 2.15 ; 
            RECT 31.16 1 31.33 2.15 ; 
            RECT 31.64 0.6 31.81 2.15 ; 
            RECT 52.34 2.475 55.05 2.645 ; 
            RECT 54.94 0.125 55.11 2.15 ; 
            RECT 53.61 0.125 53.78 2.15 ; 
            RECT 52.28 0.125 52.45 2.15 ; 
            RECT 48.63 5.635 51 5.805 ; 
            RECT 50.99 0.6 51.16 5.26 ; 
            RECT 50.36 1 50.53 5.26 ; 
            RECT 49.73 0.6 49.9 5.26 ; 
            RECT 49.1 1 49.27 5.26 ; 
            RECT 48.47 0.6 48.64 5.26 ; 
            RECT 43.48 3.135 47.21 3.305 ; 
            RECT 47.18 0.125 47.35 2.82 ; 
            RECT 46.7 1 46.87 2.82 ; 
            RECT 46.22 0.125 46.39 2.82 ; 
            RECT 45.74 1 45.91 2.82 ; 
            RECT 45.26 0.125 45.43 2.82 ; 
            RECT 44.78 1 44.95 2.82 ; 
            RECT 44.3 0.125 44.47 2.82 ; 
            RECT 43.82 1 43.99 2.82 ; 
            RECT 43.34 0.125 43.51 2.82 ; 
            RECT 38.75 3.135 42.48 3.305 ; 
            RECT 42.45 0.6 42.62 2.82 ; 
            RECT 41.97 1 42.14 2.82 ; 
            RECT 41.49 0.6 41.66 2.82 ; 
            RECT 41.01 1 41.18 2.82 ; 
            RECT 40.53 0.6 40.7 2.82 ; 
            RECT 40.05 1 40.22 2.82 ; 
            RECT 39.57 0.6 39.74 2.82 ; 
            RECT 39.09 1 39.26 2.82 ; 
            RECT 38.61 0.6 38.78 2.82 ; 
            RECT 35.83 2.475 37.86 2.645 ; 
            RECT 37.72 0.125 37.89 2.15 ; 
            RECT 37.24 1 37.41 2.15 ; 
            RECT 36.76 0.125 36.93 2.15 ; 
            RECT 36.28 1 36.45 2.15 ; 
            RECT 35.8 0.125 35.97 2.15 ; 
            RECT 33.02 2.475 35.05 2.645 ; 
            RECT 34.91 0.6 35.08 2.15 ; 
            RECT 34.43 1 34.6 2.15 ; 
            RECT 33.95 0.6 34.12 2.15 ; 
            RECT 33.47 1 33.64 2.15 ; 
            RECT 32.99 0.6 33.16 2.15 ; 
            RECT 2.935 5.635 3.605 5.805 ; 
            RECT 2.87 0.125 3.04 5.26 ; 
            RECT 3.5 1 3.67 5.26 ; 
            RECT 4.475 5.635 8.885 5.805 ; 
            RECT 4.39 0.125 4.56 5.26 ; 
            RECT 5.02 1 5.19 5.26 ; 
            RECT 5.65 0.125 5.82 5.26 ; 
            RECT 6.28 1 6.45 5.26 ; 
            RECT 6.91 0.125 7.08 5.26 ; 
            RECT 7.54 1 7.71 5.26 ; 
            RECT 8.17 0.125 8.34 5.26 ; 
            RECT 8.8 1 8.97 5.26 ; 
            RECT 2.81 0.125 55.17 0.415 ; 
            RECT 21.58 10.545 21.91 10.715 ; 
            RECT 21.42 11.04 21.59 13.065 ; 
            RECT 21.9 11.04 22.07 12.19 ; 
            RECT 22.98 10.545 23.31 10.715 ; 
            RECT 22.82 11.04 22.99 13.065 ; 
            RECT 23.3 11.04 23.47 12.19 ; 
            RECT 24.88 10.545 25.89 10.715 ; 
            RECT 24.82 11.04 24.99 13.065 ; 
            RECT 25.3 11.04 25.47 12.19 ; 
            RECT 25.78 11.04 25.95 13.065 ; 
            RECT 26.81 10.545 30.54 10.715 ; 
            RECT 26.67 11.04 26.84 13.065 ; 
            RECT 27.15 11.04 27.32 12.19 ; 
            RECT 27.63 11.04 27.8 13.065 ; 
            RECT 28.11 11.04 28.28 12.19 ; 
            RECT 28.59 11.04 28.76 13.065 ; 
            RECT 29.07 11.04 29.24 12.19 ; 
            RECT 29.55 11.04 29.72 13.065 ; 
            RECT 30.03 11.04 30.2 12.19 ; 
            RECT 30.51 11.04 30.68 13.065 ; 
            RECT 42.89 10.545 43.22 10.715 ; 
            RECT 43.21 11.04 43.38 13.065 ; 
            RECT 42.73 11.04 42.9 12.19 ; 
            RECT 41.49 10.545 41.82 10.715 ; 
            RECT 41.81 11.04 41.98 13.065 ; 
            RECT 41.33 11.04 41.5 12.19 ; 
            RECT 38.91 10.545 39.92 10.715 ; 
            RECT 39.81 11.04 39.98 13.065 ; 
            RECT 39.33 11.04 39.5 12.19 ; 
            RECT 38.85 11.04 39.02 13.065 ; 
            RECT 34.26 10.545 37.99 10.715 ; 
            RECT 37.96 11.04 38.13 13.065 ; 
            RECT 37.48 11.04 37.65 12.19 ; 
            RECT 37 11.04 37.17 13.065 ; 
            RECT 36.52 11.04 36.69 12.19 ; 
            RECT 36.04 11.04 36.21 13.065 ; 
            RECT 35.56 11.04 35.73 12.19 ; 
            RECT 35.08 11.04 35.25 13.065 ; 
            RECT 34.6 11.04 34.77 12.19 ; 
            RECT 34.12 11.04 34.29 13.065 ; 
            RECT 21.36 12.775 43.44 13.065 ; 
        LAYER met1 ;
            RECT 0.25 2.275 1.56 4.365 ; 
            RECT 0.25 12.125 1.56 14.215 ; 
            RECT 0.25 12.125 1.56 14.215 ; 
            RECT 0.25 12.775 21.36 13.065 ; 
            RECT 63.24 2.275 64.55 4.365 ; 
            RECT 63.24 12.125 64.55 14.215 ; 
            RECT 63.24 12.125 64.55 14.215 ; 
            RECT 43.44 12.775 64.55 13.065 ; 
            RECT 9.7 2.43 12.51 2.69 ; 
            RECT 13.58 0.555 16.39 0.815 ; 
            RECT 13.84 0.955 15.76 1.215 ; 
            RECT 13.76 5.59 16.21 5.85 ; 
            RECT 17.44 0.955 21.04 1.215 ; 
            RECT 17.69 3.09 21.22 3.35 ; 
            RECT 22.12 0.555 26.25 0.815 ; 
            RECT 22.24 0.955 25.77 1.215 ; 
            RECT 22.42 3.09 25.95 3.35 ; 
            RECT 27.04 0.955 28.58 1.215 ; 
            RECT 26.91 2.43 29 2.69 ; 
            RECT 29.66 0.555 31.87 0.815 ; 
            RECT 29.84 0.955 31.39 1.215 ; 
            RECT 29.72 2.43 31.81 2.69 ; 
            RECT 52.29 2.43 55.1 2.69 ; 
            RECT 48.41 0.555 51.22 0.815 ; 
            RECT 49.04 0.955 50.96 1.215 ; 
            RECT 48.59 5.59 51.04 5.85 ; 
            RECT 43.76 0.955 47.36 1.215 ; 
            RECT 43.58 3.09 47.11 3.35 ; 
            RECT 38.55 0.555 42.68 0.815 ; 
            RECT 39.03 0.955 42.56 1.215 ; 
            RECT 38.85 3.09 42.38 3.35 ; 
            RECT 36.22 0.955 37.76 1.215 ; 
            RECT 35.8 2.43 37.89 2.69 ; 
            RECT 32.93 0.555 35.14 0.815 ; 
            RECT 33.41 0.955 34.96 1.215 ; 
            RECT 32.99 2.43 35.08 2.69 ; 
            RECT 3.04 0.955 3.73 1.215 ; 
            RECT 2.945 5.59 3.595 5.85 ; 
            RECT 4.64 0.955 9.03 1.215 ; 
            RECT 4.555 5.59 8.805 5.85 ; 
            RECT 2.81 0.125 55.17 0.415 ; 
            RECT 21.44 11.975 22.13 12.235 ; 
            RECT 21.6 10.5 22.16 10.76 ; 
            RECT 23.24 11.975 23.76 12.235 ; 
            RECT 23 10.5 24.16 10.76 ; 
            RECT 25.04 11.975 25.53 12.235 ; 
            RECT 24.88 10.5 25.89 10.76 ; 
            RECT 26.64 11.975 30.26 12.235 ; 
            RECT 26.91 10.5 30.44 10.76 ; 
            RECT 42.67 11.975 43.36 12.235 ; 
            RECT 42.64 10.5 43.2 10.76 ; 
            RECT 41.04 11.975 41.56 12.235 ; 
            RECT 40.64 10.5 41.8 10.76 ; 
            RECT 39.27 11.975 39.76 12.235 ; 
            RECT 38.91 10.5 39.92 10.76 ; 
            RECT 34.54 11.975 38.16 12.235 ; 
            RECT 34.36 10.5 37.89 10.76 ; 
            RECT 21.36 12.775 43.44 13.065 ; 
            RECT 17.44 7.645 47.36 7.905 ; 
            RECT 21.44 6.045 30.56 6.305 ; 
            RECT 41.84 6.445 64.055 6.705 ; 
            RECT 0.745 6.445 22.96 6.705 ; 
            RECT 34.24 6.045 43.36 6.305 ; 
            RECT 4.64 8.045 50.16 8.305 ; 
            RECT 23.44 8.845 36.96 9.105 ; 
            RECT 27.84 9.645 41.36 9.905 ; 
            RECT 2.04 8.445 62.76 8.705 ; 
            RECT 2.04 9.245 62.76 9.505 ; 
            RECT 2.04 10.045 62.76 10.305 ; 
        LAYER met2 ;
            RECT 9.87 2.4 10.13 6.735 ; 
            RECT 13.87 0.925 14.13 6.735 ; 
            RECT 14.27 5.56 14.53 6.335 ; 
            RECT 14.67 0.525 14.93 8.335 ; 
            RECT 17.47 0.925 17.73 7.935 ; 
            RECT 17.87 3.06 18.13 7.535 ; 
            RECT 22.27 0.925 22.53 6.335 ; 
            RECT 22.67 3.06 22.93 6.735 ; 
            RECT 23.07 0.525 23.33 7.935 ; 
            RECT 27.07 0.925 27.33 7.135 ; 
            RECT 27.47 2.4 27.73 9.935 ; 
            RECT 29.87 0.925 30.13 9.935 ; 
            RECT 30.27 0.525 30.53 6.335 ; 
            RECT 30.67 2.4 30.93 9.935 ; 
            RECT 54.67 2.4 54.93 6.735 ; 
            RECT 50.67 0.925 50.93 6.735 ; 
            RECT 50.27 5.56 50.53 6.335 ; 
            RECT 49.87 0.525 50.13 8.335 ; 
            RECT 47.07 0.925 47.33 7.935 ; 
            RECT 46.67 3.06 46.93 7.535 ; 
            RECT 42.27 0.925 42.53 6.335 ; 
            RECT 41.87 3.06 42.13 6.735 ; 
            RECT 41.47 0.525 41.73 7.935 ; 
            RECT 37.47 0.925 37.73 7.135 ; 
            RECT 37.07 2.4 37.33 9.935 ; 
            RECT 34.67 0.925 34.93 9.935 ; 
            RECT 34.27 0.525 34.53 6.335 ; 
            RECT 33.87 2.4 34.13 9.935 ; 
            RECT 3.07 0.925 3.33 7.935 ; 
            RECT 4.67 0.925 4.93 8.335 ; 
            RECT 5.07 5.56 5.33 7.935 ; 
            RECT 21.47 6.015 21.73 12.265 ; 
            RECT 21.87 7.215 22.13 10.79 ; 
            RECT 23.47 8.815 23.73 12.265 ; 
            RECT 23.87 7.215 24.13 10.79 ; 
            RECT 25.07 6.815 25.33 12.265 ; 
            RECT 25.47 8.815 25.73 10.79 ; 
            RECT 26.67 8.815 26.93 12.265 ; 
            RECT 27.87 8.815 28.13 10.79 ; 
            RECT 43.07 6.015 43.33 12.265 ; 
            RECT 42.67 7.215 42.93 10.79 ; 
            RECT 41.07 8.815 41.33 12.265 ; 
            RECT 40.67 7.215 40.93 10.79 ; 
            RECT 39.47 6.815 39.73 12.265 ; 
            RECT 39.07 8.815 39.33 10.79 ; 
            RECT 37.87 8.815 38.13 12.265 ; 
            RECT 36.67 8.815 36.93 10.79 ; 
            RECT 0.775 3.16 1.035 6.735 ; 
            RECT 63.765 3.16 64.025 6.735 ; 
            RECT 2.07 0.11 2.33 10.335 ; 
            RECT 62.47 0.11 62.73 10.335 ; 
    END 
END comparator 
END LIBRARY 

