MACRO comparator ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 40.44 BY 13.55 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 20.44 11.975 40.19 12.265 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0 0.125 31.12 0.415 ; 
        END 
    END VSS 
    PIN CLK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 19.6 8.445 40.44 8.705 ; 
        END 
    END CLK 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0 9.245 1.92 9.505 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0 8.845 5.92 9.105 ; 
        END 
    END INN 
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0 4.045 4.32 4.305 ; 
        END 
    END IBIAS 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 30.4 6.045 40.44 6.305 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 27.6 5.645 40.44 5.905 ; 
        END 
    END OUTN 
    OBS 
        LAYER li1 ;
            RECT 36.82 0.84 38.23 3 ; 
            RECT 36.82 10.69 38.23 12.85 ; 
            RECT 38.83 0.84 40.24 3 ; 
            RECT 38.83 10.69 40.24 12.85 ; 
            RECT 1.095 3.635 2.445 3.805 ; 
            RECT 1.02 0.125 1.19 3.41 ; 
            RECT 2.35 1 2.52 3.41 ; 
            RECT 3.38 3.635 11.53 3.805 ; 
            RECT 3.38 0.125 3.55 3.41 ; 
            RECT 4.71 1 4.88 3.41 ; 
            RECT 6.04 0.125 6.21 3.41 ; 
            RECT 7.37 1 7.54 3.41 ; 
            RECT 8.7 0.125 8.87 3.41 ; 
            RECT 10.03 1 10.2 3.41 ; 
            RECT 11.36 0.125 11.53 3.41 ; 
            RECT 12.41 2.635 14.78 2.805 ; 
            RECT 12.25 0.6 12.42 2.4 ; 
            RECT 12.88 1 13.05 2.4 ; 
            RECT 13.51 0.6 13.68 2.4 ; 
            RECT 14.14 1 14.31 2.4 ; 
            RECT 14.77 0.6 14.94 2.4 ; 
            RECT 15.82 2.635 18.19 2.805 ; 
            RECT 15.66 0.6 15.83 2.4 ; 
            RECT 16.29 1 16.46 2.4 ; 
            RECT 16.92 0.6 17.09 2.4 ; 
            RECT 17.55 1 17.72 2.4 ; 
            RECT 18.18 0.6 18.35 2.4 ; 
            RECT 19.1 2.635 21.13 2.805 ; 
            RECT 19.07 0.125 19.24 2.4 ; 
            RECT 19.55 1 19.72 2.4 ; 
            RECT 20.03 0.125 20.2 2.4 ; 
            RECT 20.51 1 20.68 2.4 ; 
            RECT 20.99 0.125 21.16 2.4 ; 
            RECT 21.91 2.475 23.94 2.645 ; 
            RECT 21.88 0.6 22.05 2.15 ; 
            RECT 22.36 1 22.53 2.15 ; 
            RECT 22.84 0.6 23.01 2.15 ; 
            RECT 23.32 1 23.49 2.15 ; 
            RECT 23.8 0.6 23.97 2.15 ; 
            RECT 24.72 2.475 26.75 2.645 ; 
            RECT 24.69 0.6 24.86 2.15 ; 
            RECT 25.17 1 25.34 2.15 ; 
            RECT 25.65 0.6 25.82 2.15 ; 
            RECT 26.13 1 26.3 2.15 ; 
            RECT 26.61 0.6 26.78 2.15 ; 
            RECT 27.56 2.475 28.57 2.645 ; 
            RECT 27.5 0.125 27.67 2.15 ; 
            RECT 27.98 1 28.15 2.15 ; 
            RECT 28.46 0.125 28.63 2.15 ; 
            RECT 29.41 2.475 30.42 2.645 ; 
            RECT 29.35 0.125 29.52 2.15 ; 
            RECT 29.83 1 30 2.15 ; 
            RECT 30.31 0.125 30.48 2.15 ; 
            RECT 0.96 0.125 31.12 0.415 ; 
            RECT 1.07 9.745 4.46 9.915 ; 
            RECT 1.02 10.14 1.19 12.95 ; 
            RECT 1.85 10.14 2.02 12.55 ; 
            RECT 2.68 10.14 2.85 12.95 ; 
            RECT 3.51 10.14 3.68 12.55 ; 
            RECT 4.34 10.14 4.51 12.95 ; 
            RECT 5.28 9.745 8.67 9.915 ; 
            RECT 5.23 10.14 5.4 12.95 ; 
            RECT 6.06 10.14 6.23 12.55 ; 
            RECT 6.89 10.14 7.06 12.95 ; 
            RECT 7.72 10.14 7.89 12.55 ; 
            RECT 8.55 10.14 8.72 12.95 ; 
            RECT 9.885 10.545 13.955 10.715 ; 
            RECT 9.84 11.05 10.01 13.425 ; 
            RECT 11.17 11.05 11.34 13.425 ; 
            RECT 12.5 11.05 12.67 13.425 ; 
            RECT 13.83 11.05 14 13.425 ; 
            RECT 14.765 10.545 18.835 10.715 ; 
            RECT 14.72 11.05 14.89 13.425 ; 
            RECT 16.05 11.05 16.22 13.425 ; 
            RECT 17.38 11.05 17.55 13.425 ; 
            RECT 18.71 11.05 18.88 13.425 ; 
            RECT 0.96 13.135 18.94 13.425 ; 
            RECT 20.66 9.745 20.99 9.915 ; 
            RECT 20.5 10.24 20.67 12.265 ; 
            RECT 20.98 10.24 21.15 11.39 ; 
            RECT 22.34 9.745 22.67 9.915 ; 
            RECT 22.18 10.24 22.35 12.265 ; 
            RECT 22.66 10.24 22.83 11.39 ; 
            RECT 23.81 9.745 25.84 9.915 ; 
            RECT 23.78 10.24 23.95 12.265 ; 
            RECT 24.26 10.24 24.43 11.39 ; 
            RECT 24.74 10.24 24.91 12.265 ; 
            RECT 25.22 10.24 25.39 11.39 ; 
            RECT 25.7 10.24 25.87 12.265 ; 
            RECT 26.62 9.745 28.65 9.915 ; 
            RECT 26.59 10.24 26.76 12.265 ; 
            RECT 27.07 10.24 27.24 11.39 ; 
            RECT 27.55 10.24 27.72 12.265 ; 
            RECT 28.03 10.24 28.2 11.39 ; 
            RECT 28.51 10.24 28.68 12.265 ; 
            RECT 29.56 9.745 29.89 9.915 ; 
            RECT 29.4 10.24 29.57 12.265 ; 
            RECT 29.88 10.24 30.05 11.39 ; 
            RECT 31.14 9.745 31.47 9.915 ; 
            RECT 30.98 10.24 31.15 12.265 ; 
            RECT 31.46 10.24 31.63 11.39 ; 
            RECT 32.64 9.745 33.65 9.915 ; 
            RECT 32.58 10.24 32.75 12.265 ; 
            RECT 33.06 10.24 33.23 11.39 ; 
            RECT 33.54 10.24 33.71 12.265 ; 
            RECT 34.49 9.745 35.5 9.915 ; 
            RECT 34.43 10.24 34.6 12.265 ; 
            RECT 34.91 10.24 35.08 11.39 ; 
            RECT 35.39 10.24 35.56 12.265 ; 
            RECT 20.44 11.975 35.62 12.265 ; 
        LAYER met1 ;
            RECT 36.87 0.875 38.18 2.965 ; 
            RECT 36.87 10.725 38.18 12.815 ; 
            RECT 38.88 0.875 40.19 2.965 ; 
            RECT 38.88 10.725 40.19 12.815 ; 
            RECT 36.87 10.725 38.18 12.815 ; 
            RECT 38.88 10.725 40.19 12.815 ; 
            RECT 0 13.135 18.94 13.425 ; 
            RECT 2.29 0.955 2.72 1.215 ; 
            RECT 1.085 3.59 2.72 3.85 ; 
            RECT 3.6 0.955 10.26 1.215 ; 
            RECT 3.35 3.59 11.56 3.85 ; 
            RECT 12.19 0.555 15 0.815 ; 
            RECT 12.4 0.955 14.37 1.215 ; 
            RECT 12.37 2.59 14.82 2.85 ; 
            RECT 15.6 0.555 18.41 0.815 ; 
            RECT 15.6 0.955 17.78 1.215 ; 
            RECT 15.78 2.59 18.23 2.85 ; 
            RECT 19.2 0.955 20.74 1.215 ; 
            RECT 19.07 2.59 21.16 2.85 ; 
            RECT 21.82 0.555 24.03 0.815 ; 
            RECT 22 0.955 23.55 1.215 ; 
            RECT 21.88 2.43 23.97 2.69 ; 
            RECT 24.63 0.555 26.84 0.815 ; 
            RECT 24.8 0.955 26.36 1.215 ; 
            RECT 24.69 2.43 26.78 2.69 ; 
            RECT 27.6 0.955 28.21 1.215 ; 
            RECT 27.56 2.43 28.57 2.69 ; 
            RECT 29.77 0.955 30.72 1.215 ; 
            RECT 29.41 2.43 31.12 2.69 ; 
            RECT 0.96 0.125 31.12 0.415 ; 
            RECT 0.96 12.735 4.57 12.995 ; 
            RECT 1.2 12.335 3.74 12.595 ; 
            RECT 1.18 9.7 4.35 9.96 ; 
            RECT 5.17 12.735 8.78 12.995 ; 
            RECT 5.2 12.335 7.95 12.595 ; 
            RECT 5.39 9.7 8.56 9.96 ; 
            RECT 9.975 10.5 13.865 10.76 ; 
            RECT 14.8 10.5 18.745 10.76 ; 
            RECT 0.96 13.135 18.94 13.425 ; 
            RECT 20.8 11.175 21.21 11.435 ; 
            RECT 20.68 9.7 21.52 9.96 ; 
            RECT 22.4 11.175 22.89 11.435 ; 
            RECT 22.36 9.7 23.12 9.96 ; 
            RECT 24 11.175 25.45 11.435 ; 
            RECT 23.78 9.7 25.87 9.96 ; 
            RECT 26.8 11.175 28.26 11.435 ; 
            RECT 26.59 9.7 28.68 9.96 ; 
            RECT 29.6 11.175 30.11 11.435 ; 
            RECT 29.58 9.7 30.32 9.96 ; 
            RECT 31.2 11.175 31.69 11.435 ; 
            RECT 31.16 9.7 31.92 9.96 ; 
            RECT 32.8 11.175 33.29 11.435 ; 
            RECT 32.64 9.7 33.65 9.96 ; 
            RECT 34.4 11.175 35.14 11.435 ; 
            RECT 34.49 9.7 35.5 9.96 ; 
            RECT 20.44 11.975 35.62 12.265 ; 
            RECT 13.2 4.445 19.52 4.705 ; 
            RECT 15.6 4.845 31.52 5.105 ; 
            RECT 1.2 7.245 37.685 7.505 ; 
            RECT 5.2 7.645 39.695 7.905 ; 
            RECT 12.4 5.245 23.92 5.505 ; 
            RECT 2 8.045 6.32 8.305 ; 
            RECT 23.2 6.445 35.12 6.705 ; 
            RECT 22 6.845 33.52 7.105 ; 
        LAYER met2 ;
            RECT 0.03 0.11 0.29 13.44 ; 
            RECT 2.43 0.925 2.69 4.335 ; 
            RECT 3.63 0.925 3.89 8.335 ; 
            RECT 4.03 3.56 4.29 4.335 ; 
            RECT 12.43 0.925 12.69 5.535 ; 
            RECT 12.83 2.56 13.09 7.535 ; 
            RECT 13.23 0.525 13.49 4.735 ; 
            RECT 15.63 0.925 15.89 5.135 ; 
            RECT 16.03 2.56 16.29 7.935 ; 
            RECT 16.43 0.525 16.69 4.735 ; 
            RECT 19.23 0.925 19.49 4.735 ; 
            RECT 19.63 2.56 19.89 8.735 ; 
            RECT 22.03 0.925 22.29 7.135 ; 
            RECT 23.23 2.4 23.49 6.735 ; 
            RECT 23.63 0.525 23.89 5.535 ; 
            RECT 24.83 0.925 25.09 6.735 ; 
            RECT 25.23 2.4 25.49 7.135 ; 
            RECT 25.63 0.525 25.89 5.135 ; 
            RECT 27.63 0.925 27.89 5.935 ; 
            RECT 28.03 2.4 28.29 7.135 ; 
            RECT 30.43 0.925 30.69 6.335 ; 
            RECT 30.83 2.4 31.09 6.735 ; 
            RECT 1.23 7.215 1.49 12.625 ; 
            RECT 1.63 9.215 1.89 9.99 ; 
            RECT 2.03 8.015 2.29 13.025 ; 
            RECT 5.23 7.615 5.49 12.625 ; 
            RECT 5.63 8.815 5.89 9.99 ; 
            RECT 6.03 8.015 6.29 13.025 ; 
            RECT 10.03 7.215 10.29 10.79 ; 
            RECT 14.83 7.615 15.09 10.79 ; 
            RECT 20.83 5.215 21.09 11.465 ; 
            RECT 21.23 8.415 21.49 9.99 ; 
            RECT 22.43 6.815 22.69 11.465 ; 
            RECT 22.83 8.415 23.09 9.99 ; 
            RECT 24.03 6.815 24.29 11.465 ; 
            RECT 24.43 6.415 24.69 9.99 ; 
            RECT 26.83 6.415 27.09 11.465 ; 
            RECT 27.23 6.815 27.49 9.99 ; 
            RECT 29.63 6.415 29.89 11.465 ; 
            RECT 30.03 8.415 30.29 9.99 ; 
            RECT 31.23 4.815 31.49 11.465 ; 
            RECT 31.63 8.415 31.89 9.99 ; 
            RECT 32.83 5.615 33.09 11.465 ; 
            RECT 33.23 6.815 33.49 9.99 ; 
            RECT 34.43 6.015 34.69 11.465 ; 
            RECT 34.83 6.415 35.09 9.99 ; 
            RECT 37.395 1.76 37.655 7.535 ; 
            RECT 39.405 1.76 39.665 7.935 ; 
    END 
END comparator 
END LIBRARY 

