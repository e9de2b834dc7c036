MACRO comparator ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 53.365 BY 13.05 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.25 11.975 52.96 12.265 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 4.82 0.125 53.24 0.415 ; 
        END 
    END VSS 
    PIN CLK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 36.24 9.245 53.365 9.505 ; 
        END 
    END CLK 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0 4.845 17.36 5.105 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0 4.445 21.36 4.705 ; 
        END 
    END INN 
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0 4.045 7.76 4.305 ; 
        END 
    END IBIAS 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 51.84 8.045 53.365 8.305 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 49.84 7.645 53.365 7.905 ; 
        END 
    END OUTN 
    OBS 
        LAYER li1 ;
            RECT 4.955 3.635 6.305 3.805 ; 
            RECT 4.88 0.125 5.05 3.41 ; 
            RECT 6.21 1 6.38 3.41 ; 
            RECT 7.1 3.635 15.25 3.805 ; 
            RECT 7.1 0.125 7.27 3.41 ; 
            RECT 8.43 1 8.6 3.41 ; 
            RECT 9.76 0.125 9.93 3.41 ; 
            RECT 11.09 1 11.26 3.41 ; 
            RECT 12.42 0.125 12.59 3.41 ; 
            RECT 13.75 1 13.92 3.41 ; 
            RECT 15.08 0.125 15.25 3.41 ; 
            RECT 16.42 3.635 19.81 3.805 ; 
            RECT 16.37 0.6 16.54 3.41 ; 
            RECT 17.2 1 17.37 3.41 ; 
            RECT 18.03 0.6 18.2 3.41 ; 
            RECT 18.86 1 19.03 3.41 ; 
            RECT 19.69 0.6 19.86 3.41 ; 
            RECT 20.63 3.635 24.02 3.805 ; 
            RECT 20.58 0.6 20.75 3.41 ; 
            RECT 21.41 1 21.58 3.41 ; 
            RECT 22.24 0.6 22.41 3.41 ; 
            RECT 23.07 1 23.24 3.41 ; 
            RECT 23.9 0.6 24.07 3.41 ; 
            RECT 25.235 2.835 29.305 3.005 ; 
            RECT 25.19 0.125 25.36 2.5 ; 
            RECT 26.52 0.125 26.69 2.5 ; 
            RECT 27.85 0.125 28.02 2.5 ; 
            RECT 29.18 0.125 29.35 2.5 ; 
            RECT 30.115 2.835 34.185 3.005 ; 
            RECT 30.07 0.125 30.24 2.5 ; 
            RECT 31.4 0.125 31.57 2.5 ; 
            RECT 32.73 0.125 32.9 2.5 ; 
            RECT 34.06 0.125 34.23 2.5 ; 
            RECT 35.11 2.635 37.48 2.805 ; 
            RECT 34.95 0.6 35.12 2.4 ; 
            RECT 35.58 1 35.75 2.4 ; 
            RECT 36.21 0.6 36.38 2.4 ; 
            RECT 36.84 1 37.01 2.4 ; 
            RECT 37.47 0.6 37.64 2.4 ; 
            RECT 38.52 2.635 40.89 2.805 ; 
            RECT 38.36 0.6 38.53 2.4 ; 
            RECT 38.99 1 39.16 2.4 ; 
            RECT 39.62 0.6 39.79 2.4 ; 
            RECT 40.25 1 40.42 2.4 ; 
            RECT 40.88 0.6 41.05 2.4 ; 
            RECT 41.8 2.635 43.83 2.805 ; 
            RECT 41.77 0.125 41.94 2.4 ; 
            RECT 42.25 1 42.42 2.4 ; 
            RECT 42.73 0.125 42.9 2.4 ; 
            RECT 43.21 1 43.38 2.4 ; 
            RECT 43.69 0.125 43.86 2.4 ; 
            RECT 44.61 2.475 46.64 2.645 ; 
            RECT 44.58 0.6 44.75 2.15 ; 
            RECT 45.06 1 45.23 2.15 ; 
            RECT 45.54 0.6 45.71 2.15 ; 
            RECT 46.02 1 46.19 2.15 ; 
            RECT 46.5 0.6 46.67 2.15 ; 
            RECT 47.42 2.475 49.45 2.645 ; 
            RECT 47.39 0.6 47.56 2.15 ; 
            RECT 47.87 1 48.04 2.15 ; 
            RECT 48.35 0.6 48.52 2.15 ; 
            RECT 48.83 1 49 2.15 ; 
            RECT 49.31 0.6 49.48 2.15 ; 
            RECT 50.26 2.475 51.27 2.645 ; 
            RECT 50.2 0.125 50.37 2.15 ; 
            RECT 50.68 1 50.85 2.15 ; 
            RECT 51.16 0.125 51.33 2.15 ; 
            RECT 52.11 2.475 53.12 2.645 ; 
            RECT 52.05 0.125 52.22 2.15 ; 
            RECT 52.53 1 52.7 2.15 ; 
            RECT 53.01 0.125 53.18 2.15 ; 
            RECT 4.82 0.125 53.24 0.415 ; 
            RECT 35.11 9.745 35.44 9.915 ; 
            RECT 34.95 10.24 35.12 12.265 ; 
            RECT 35.43 10.24 35.6 11.39 ; 
            RECT 37.38 9.745 37.71 9.915 ; 
            RECT 37.22 10.24 37.39 12.265 ; 
            RECT 37.7 10.24 37.87 11.39 ; 
            RECT 38.85 9.745 40.88 9.915 ; 
            RECT 38.82 10.24 38.99 12.265 ; 
            RECT 39.3 10.24 39.47 11.39 ; 
            RECT 39.78 10.24 39.95 12.265 ; 
            RECT 40.26 10.24 40.43 11.39 ; 
            RECT 40.74 10.24 40.91 12.265 ; 
            RECT 41.66 9.745 43.69 9.915 ; 
            RECT 41.63 10.24 41.8 12.265 ; 
            RECT 42.11 10.24 42.28 11.39 ; 
            RECT 42.59 10.24 42.76 12.265 ; 
            RECT 43.07 10.24 43.24 11.39 ; 
            RECT 43.55 10.24 43.72 12.265 ; 
            RECT 44.6 9.745 44.93 9.915 ; 
            RECT 44.44 10.24 44.61 12.265 ; 
            RECT 44.92 10.24 45.09 11.39 ; 
            RECT 46.98 9.745 47.31 9.915 ; 
            RECT 46.82 10.24 46.99 12.265 ; 
            RECT 47.3 10.24 47.47 11.39 ; 
            RECT 49.68 9.745 50.69 9.915 ; 
            RECT 49.62 10.24 49.79 12.265 ; 
            RECT 50.1 10.24 50.27 11.39 ; 
            RECT 50.58 10.24 50.75 12.265 ; 
            RECT 51.68 9.745 52.69 9.915 ; 
            RECT 51.62 10.24 51.79 12.265 ; 
            RECT 52.1 10.24 52.27 11.39 ; 
            RECT 52.58 10.24 52.75 12.265 ; 
            RECT 34.89 11.975 52.96 12.265 ; 
            RECT 0.2 0.84 1.61 3 ; 
            RECT 0.2 10.69 1.61 12.85 ; 
            RECT 2.21 0.84 3.62 3 ; 
            RECT 2.21 10.69 3.62 12.85 ; 
        LAYER met1 ;
            RECT 5.04 0.955 6.44 1.215 ; 
            RECT 4.945 3.59 6.315 3.85 ; 
            RECT 7.04 0.955 13.98 1.215 ; 
            RECT 7.07 3.59 15.28 3.85 ; 
            RECT 16.31 0.555 19.92 0.815 ; 
            RECT 16.64 0.955 19.09 1.215 ; 
            RECT 16.53 3.59 19.7 3.85 ; 
            RECT 20.52 0.555 24.13 0.815 ; 
            RECT 20.64 0.955 23.3 1.215 ; 
            RECT 20.74 3.59 23.91 3.85 ; 
            RECT 25.325 2.79 29.215 3.05 ; 
            RECT 30.205 2.79 34.095 3.05 ; 
            RECT 34.89 0.555 37.7 0.815 ; 
            RECT 35.04 0.955 37.07 1.215 ; 
            RECT 35.07 2.59 37.52 2.85 ; 
            RECT 38.3 0.555 41.11 0.815 ; 
            RECT 38.64 0.955 40.48 1.215 ; 
            RECT 38.48 2.59 40.93 2.85 ; 
            RECT 41.84 0.955 43.44 1.215 ; 
            RECT 41.77 2.59 43.86 2.85 ; 
            RECT 44.52 0.555 46.73 0.815 ; 
            RECT 44.64 0.955 46.25 1.215 ; 
            RECT 44.58 2.43 46.67 2.69 ; 
            RECT 47.33 0.555 49.54 0.815 ; 
            RECT 47.44 0.955 49.06 1.215 ; 
            RECT 47.39 2.43 49.48 2.69 ; 
            RECT 50.24 0.955 50.91 1.215 ; 
            RECT 50.26 2.43 51.27 2.69 ; 
            RECT 52.24 0.955 52.76 1.215 ; 
            RECT 52.11 2.43 53.12 2.69 ; 
            RECT 35.04 11.175 35.66 11.435 ; 
            RECT 35.13 9.7 36.56 9.96 ; 
            RECT 37.44 11.175 37.93 11.435 ; 
            RECT 37.4 9.7 38.16 9.96 ; 
            RECT 39.24 11.175 40.49 11.435 ; 
            RECT 38.82 9.7 40.91 9.96 ; 
            RECT 42.05 11.175 43.3 11.435 ; 
            RECT 41.63 9.7 43.72 9.96 ; 
            RECT 44.86 11.175 45.36 11.435 ; 
            RECT 44.62 9.7 46.16 9.96 ; 
            RECT 47.04 11.175 47.53 11.435 ; 
            RECT 47 9.7 48.96 9.96 ; 
            RECT 49.84 11.175 50.33 11.435 ; 
            RECT 49.68 9.7 50.96 9.96 ; 
            RECT 51.84 11.175 52.33 11.435 ; 
            RECT 51.68 9.7 52.96 9.96 ; 
            RECT 34.89 11.975 52.96 12.265 ; 
            RECT 0.25 0.875 1.56 2.965 ; 
            RECT 0.25 10.725 1.56 12.815 ; 
            RECT 2.26 0.875 3.57 2.965 ; 
            RECT 2.26 10.725 3.57 12.815 ; 
            RECT 0.25 10.725 1.56 12.815 ; 
            RECT 2.26 10.725 3.57 12.815 ; 
            RECT 35.84 5.245 42.16 5.505 ; 
            RECT 38.64 6.845 48.56 7.105 ; 
            RECT 0.745 5.645 35.76 5.905 ; 
            RECT 2.755 6.045 39.36 6.305 ; 
            RECT 35.04 7.245 45.76 7.505 ; 
            RECT 7.04 6.445 21.76 6.705 ; 
            RECT 40.24 8.445 52.96 8.705 ; 
            RECT 37.44 8.845 50.96 9.105 ; 
        LAYER met2 ;
            RECT 5.07 0.925 5.33 4.335 ; 
            RECT 7.07 0.925 7.33 6.735 ; 
            RECT 7.47 3.56 7.73 4.335 ; 
            RECT 16.67 0.925 16.93 5.935 ; 
            RECT 17.07 3.56 17.33 5.135 ; 
            RECT 17.47 0.525 17.73 6.735 ; 
            RECT 20.67 0.925 20.93 6.335 ; 
            RECT 21.07 3.56 21.33 4.735 ; 
            RECT 21.47 0.525 21.73 6.735 ; 
            RECT 25.47 2.76 25.73 5.935 ; 
            RECT 30.27 2.76 30.53 6.335 ; 
            RECT 35.07 0.925 35.33 7.535 ; 
            RECT 35.47 2.56 35.73 5.935 ; 
            RECT 35.87 0.525 36.13 5.535 ; 
            RECT 38.67 0.925 38.93 7.135 ; 
            RECT 39.07 2.56 39.33 6.335 ; 
            RECT 39.47 0.525 39.73 5.535 ; 
            RECT 41.87 0.925 42.13 5.535 ; 
            RECT 42.27 2.56 42.53 9.535 ; 
            RECT 44.67 0.925 44.93 9.135 ; 
            RECT 45.07 2.4 45.33 8.735 ; 
            RECT 45.47 0.525 45.73 7.535 ; 
            RECT 47.47 0.925 47.73 8.735 ; 
            RECT 47.87 2.4 48.13 9.135 ; 
            RECT 48.27 0.525 48.53 7.135 ; 
            RECT 50.27 0.925 50.53 7.935 ; 
            RECT 50.67 2.4 50.93 9.135 ; 
            RECT 52.27 0.925 52.53 8.335 ; 
            RECT 52.67 2.4 52.93 8.735 ; 
            RECT 35.07 7.215 35.33 11.465 ; 
            RECT 36.27 9.215 36.53 9.99 ; 
            RECT 37.47 8.815 37.73 11.465 ; 
            RECT 37.87 9.215 38.13 9.99 ; 
            RECT 39.87 8.815 40.13 11.465 ; 
            RECT 40.27 8.415 40.53 9.99 ; 
            RECT 42.67 8.415 42.93 11.465 ; 
            RECT 43.07 8.815 43.33 9.99 ; 
            RECT 45.07 8.415 45.33 11.465 ; 
            RECT 45.87 9.215 46.13 9.99 ; 
            RECT 47.07 6.815 47.33 11.465 ; 
            RECT 48.67 9.215 48.93 9.99 ; 
            RECT 49.87 7.615 50.13 11.465 ; 
            RECT 50.67 8.815 50.93 9.99 ; 
            RECT 51.87 8.015 52.13 11.465 ; 
            RECT 52.67 8.415 52.93 9.99 ; 
            RECT 0.775 1.76 1.035 5.935 ; 
            RECT 2.785 1.76 3.045 6.335 ; 
    END 
END comparator 
END LIBRARY 

