VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hbt_stack
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN hbt_stack 0 0 ;
  SIZE 125.82 BY 33.2 ;
  SYMMETRY X Y ;
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
      RECT 75.78 17.58 98.565 24.34 ;
      RECT 65.7 17.58 75.78 27.66 ;
      RECT 80.065 7.46 98.565 17.58 ;
    END
  END OUT
  PIN MID
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 77.64 12.25 98.565 13.805 ;
      RECT 42.715 19.88 63.64 24.34 ;
      RECT 77.64 24.67 98.565 26.225 ;
      RECT 77.64 5.575 98.565 7.13 ;
      RECT 63.64 3.03 77.64 28.77 ;
      RECT 42.715 7.46 63.64 11.92 ;
      RECT 77.64 17.995 98.565 19.55 ;
    END
  END MID
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
      RECT 4.14 4.47 17.63 8.25 ;
      RECT 4.14 23.55 17.63 27.33 ;
      RECT 17.63 20.895 19.63 28.17 ;
      RECT 19.63 23.55 33.12 27.33 ;
      RECT 4.14 17.115 33.12 20.895 ;
      RECT 17.63 14.685 19.63 17.115 ;
      RECT 4.14 10.905 33.12 14.685 ;
      RECT 19.63 4.47 33.12 8.25 ;
      RECT 17.63 3.63 19.63 10.905 ;
    END
  END IN
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 38.29 3.03 39.29 28.77 ;
    END
  END B1
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 101.99 3.03 102.99 29.77 ;
      RECT 101.99 29.77 120.71 30.17 ;
    END
  END B2
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 122.11 24.36 122.57 25.26 ;
    END
  END VCC
  PIN GND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 120.25 1.03 120.71 8.16 ;
      RECT 0.03 1.03 1.03 32.17 ;
      RECT 112.05 30.97 114.05 32.17 ;
      RECT 0.03 32.17 124.79 33.17 ;
      RECT 124.79 1.03 125.79 33.17 ;
      RECT 0.03 0.03 125.79 1.03 ;
      LAYER TopMetal1 ;
      RECT 68.22 4.06 73.26 9.1 ;
      RECT 40.49 3.03 62.64 4.06 ;
      RECT 40.49 4.06 68.22 6.58 ;
      RECT 40.49 6.58 62.64 28.77 ;
    END
  END GND
  OBS
      LAYER Metal1 ;
      RECT 40.29 17.52 61.265 17.76 ;
      RECT 35.43 17.44 40.29 17.84 ;
      RECT 34.23 17.04 35.43 18.24 ;
      RECT 80.015 17.52 100.99 17.76 ;
      RECT 100.99 17.44 105.85 17.84 ;
      RECT 105.85 17.04 107.05 18.24 ;
      RECT 101.99 19 104.65 19.4 ;
      RECT 80.64 17.995 81.34 19.55 ;
      RECT 82.49 17.995 83.19 19.55 ;
      RECT 84.34 17.995 85.04 19.55 ;
      RECT 86.19 17.995 86.89 19.55 ;
      RECT 88.04 17.995 88.74 19.55 ;
      RECT 89.89 17.995 90.59 19.55 ;
      RECT 91.74 17.995 92.44 19.55 ;
      RECT 93.59 17.995 94.29 19.55 ;
      RECT 95.44 17.995 96.14 19.55 ;
      RECT 97.29 17.995 97.99 19.55 ;
      RECT 80.065 19.8 98.565 24.42 ;
      RECT 101.99 24.82 104.65 25.22 ;
      RECT 80.64 24.67 81.34 26.225 ;
      RECT 82.49 24.67 83.19 26.225 ;
      RECT 84.34 24.67 85.04 26.225 ;
      RECT 86.19 24.67 86.89 26.225 ;
      RECT 88.04 24.67 88.74 26.225 ;
      RECT 89.89 24.67 90.59 26.225 ;
      RECT 91.74 24.67 92.44 26.225 ;
      RECT 93.59 24.67 94.29 26.225 ;
      RECT 95.44 24.67 96.14 26.225 ;
      RECT 97.29 24.67 97.99 26.225 ;
      RECT 80.015 26.46 100.99 26.7 ;
      RECT 100.99 26.38 105.85 26.78 ;
      RECT 105.85 25.98 107.05 27.18 ;
      RECT 120.25 27.62 122.57 27.92 ;
      RECT 120.25 27.92 120.71 30.17 ;
      RECT 36.63 19 39.29 19.4 ;
      RECT 43.29 24.67 43.99 26.225 ;
      RECT 45.14 24.67 45.84 26.225 ;
      RECT 46.99 24.67 47.69 26.225 ;
      RECT 48.84 24.67 49.54 26.225 ;
      RECT 50.69 24.67 51.39 26.225 ;
      RECT 52.54 24.67 53.24 26.225 ;
      RECT 54.39 24.67 55.09 26.225 ;
      RECT 56.24 24.67 56.94 26.225 ;
      RECT 58.09 24.67 58.79 26.225 ;
      RECT 59.94 24.67 60.64 26.225 ;
      RECT 43.29 17.995 43.99 19.55 ;
      RECT 45.14 17.995 45.84 19.55 ;
      RECT 46.99 17.995 47.69 19.55 ;
      RECT 48.84 17.995 49.54 19.55 ;
      RECT 50.69 17.995 51.39 19.55 ;
      RECT 52.54 17.995 53.24 19.55 ;
      RECT 54.39 17.995 55.09 19.55 ;
      RECT 56.24 17.995 56.94 19.55 ;
      RECT 58.09 17.995 58.79 19.55 ;
      RECT 42.715 19.8 64.64 24.42 ;
      RECT 40.29 26.46 61.265 26.7 ;
      RECT 35.43 26.38 40.29 26.78 ;
      RECT 34.23 25.98 35.43 27.18 ;
      RECT 59.94 17.995 60.64 19.55 ;
      RECT 36.63 24.82 39.29 25.22 ;
      RECT 36.63 6.58 39.29 6.98 ;
      RECT 43.29 5.575 43.99 7.13 ;
      RECT 45.14 5.575 45.84 7.13 ;
      RECT 46.99 5.575 47.69 7.13 ;
      RECT 48.84 5.575 49.54 7.13 ;
      RECT 50.69 5.575 51.39 7.13 ;
      RECT 52.54 5.575 53.24 7.13 ;
      RECT 54.39 5.575 55.09 7.13 ;
      RECT 56.24 5.575 56.94 7.13 ;
      RECT 58.09 5.575 58.79 7.13 ;
      RECT 59.94 5.575 60.64 7.13 ;
      RECT 42.715 7.38 64.64 12 ;
      RECT 36.63 12.4 39.29 12.8 ;
      RECT 43.29 12.25 43.99 13.805 ;
      RECT 45.14 12.25 45.84 13.805 ;
      RECT 46.99 12.25 47.69 13.805 ;
      RECT 48.84 12.25 49.54 13.805 ;
      RECT 50.69 12.25 51.39 13.805 ;
      RECT 52.54 12.25 53.24 13.805 ;
      RECT 54.39 12.25 55.09 13.805 ;
      RECT 56.24 12.25 56.94 13.805 ;
      RECT 58.09 12.25 58.79 13.805 ;
      RECT 59.94 12.25 60.64 13.805 ;
      RECT 40.29 14.04 61.265 14.28 ;
      RECT 35.43 13.96 40.29 14.36 ;
      RECT 34.23 13.56 35.43 14.76 ;
      RECT 40.29 5.1 61.265 5.34 ;
      RECT 35.43 5.02 40.29 5.42 ;
      RECT 34.23 4.62 35.43 5.82 ;
      RECT 101.99 6.58 104.65 6.98 ;
      RECT 101.99 12.4 104.65 12.8 ;
      RECT 80.64 5.575 81.34 7.13 ;
      RECT 82.49 5.575 83.19 7.13 ;
      RECT 84.34 5.575 85.04 7.13 ;
      RECT 86.19 5.575 86.89 7.13 ;
      RECT 88.04 5.575 88.74 7.13 ;
      RECT 89.89 5.575 90.59 7.13 ;
      RECT 91.74 5.575 92.44 7.13 ;
      RECT 93.59 5.575 94.29 7.13 ;
      RECT 95.44 5.575 96.14 7.13 ;
      RECT 97.29 5.575 97.99 7.13 ;
      RECT 80.64 12.25 81.34 13.805 ;
      RECT 82.49 12.25 83.19 13.805 ;
      RECT 84.34 12.25 85.04 13.805 ;
      RECT 86.19 12.25 86.89 13.805 ;
      RECT 88.04 12.25 88.74 13.805 ;
      RECT 89.89 12.25 90.59 13.805 ;
      RECT 91.74 12.25 92.44 13.805 ;
      RECT 93.59 12.25 94.29 13.805 ;
      RECT 95.44 12.25 96.14 13.805 ;
      RECT 97.29 12.25 97.99 13.805 ;
      RECT 80.015 5.1 100.99 5.34 ;
      RECT 100.99 5.02 105.85 5.42 ;
      RECT 105.85 4.62 107.05 5.82 ;
      RECT 80.015 14.04 100.99 14.28 ;
      RECT 100.99 13.96 105.85 14.36 ;
      RECT 105.85 13.56 107.05 14.76 ;
      RECT 80.065 7.38 98.565 12 ;
      LAYER Metal2 ;
      RECT 40.49 0.03 62.64 1.03 ;
      RECT 34.23 4.62 35.43 5.82 ;
      RECT 105.85 4.62 107.05 5.82 ;
      RECT 42.715 5.575 61.215 7.13 ;
      RECT 80.065 7.46 98.565 11.92 ;
      RECT 42.715 12.25 61.215 13.805 ;
      RECT 34.23 13.56 35.43 14.76 ;
      RECT 105.85 13.56 107.05 14.76 ;
      RECT 34.23 17.04 35.43 18.24 ;
      RECT 105.85 17.04 107.05 18.24 ;
      RECT 42.715 17.995 61.215 19.55 ;
      RECT 80.065 19.88 98.565 24.34 ;
      RECT 42.715 24.67 61.215 26.225 ;
      RECT 34.23 25.98 35.43 27.18 ;
      RECT 105.85 25.98 107.05 27.18 ;
      RECT 40.49 32.17 62.64 33.17 ;
      RECT 112.05 30.97 114.05 33.17 ;
      LAYER Metal3 ;
      RECT 34.23 4.62 35.43 5.82 ;
      RECT 105.85 4.62 107.05 5.82 ;
      RECT 80.065 7.46 98.565 11.92 ;
      RECT 34.23 13.56 35.43 14.76 ;
      RECT 105.85 13.56 107.05 14.76 ;
      RECT 34.23 17.04 35.43 18.24 ;
      RECT 105.85 17.04 107.05 18.24 ;
      RECT 80.065 19.88 98.565 24.34 ;
      RECT 34.23 25.98 35.43 27.18 ;
      RECT 105.85 25.98 107.05 27.18 ;
      RECT 77.64 12.25 98.565 13.805 ;
      RECT 77.64 24.67 98.565 26.225 ;
      RECT 77.64 5.575 98.565 7.13 ;
      RECT 63.84 3.03 77.64 28.77 ;
      RECT 77.64 17.995 98.565 19.55 ;
      RECT 40.49 0.03 62.64 33.17 ;
      RECT 112.05 30.97 114.05 33.17 ;
      LAYER Metal4 ;
      RECT 34.23 4.62 35.43 5.82 ;
      RECT 105.85 4.62 107.05 5.82 ;
      RECT 80.065 7.46 98.565 11.92 ;
      RECT 34.23 13.56 35.43 14.76 ;
      RECT 105.85 13.56 107.05 14.76 ;
      RECT 34.23 17.04 35.43 18.24 ;
      RECT 105.85 17.04 107.05 18.24 ;
      RECT 80.065 19.88 98.565 24.34 ;
      RECT 34.23 25.98 35.43 27.18 ;
      RECT 105.85 25.98 107.05 27.18 ;
      RECT 63.84 3.03 77.64 28.77 ;
      RECT 40.49 0.03 62.64 33.17 ;
      RECT 112.05 30.97 114.05 33.17 ;
      LAYER Metal5 ;
      RECT 34.23 4.62 35.43 6.96 ;
      RECT 3.03 3.56 34.23 9.16 ;
      RECT 107.05 3.56 119.05 9.16 ;
      RECT 105.85 4.62 107.05 6.96 ;
      RECT 67.49 3.33 73.99 9.83 ;
      RECT 80.065 7.46 98.565 11.92 ;
      RECT 3.03 9.995 34.23 15.595 ;
      RECT 34.23 12.195 35.43 14.76 ;
      RECT 105.85 12.195 107.05 14.76 ;
      RECT 107.05 9.995 119.05 15.595 ;
      RECT 34.23 17.04 35.43 19.605 ;
      RECT 3.03 16.205 34.23 21.805 ;
      RECT 107.05 16.205 119.05 21.805 ;
      RECT 105.85 17.04 107.05 19.605 ;
      RECT 80.065 19.88 98.565 24.34 ;
      RECT 3.03 22.64 34.23 28.24 ;
      RECT 34.23 24.84 35.43 27.18 ;
      RECT 105.85 24.84 107.05 27.18 ;
      RECT 107.05 22.64 119.05 28.24 ;
      RECT 64.89 16.77 76.59 28.47 ;
      RECT 40.49 3.03 62.64 28.77 ;
      RECT 112.05 30.97 114.05 33.17 ;
      LAYER TopMetal1 ;
      RECT 108.01 4.47 112.05 8.25 ;
      RECT 112.05 27.33 114.05 33.17 ;
      RECT 108.01 23.55 118.09 27.33 ;
      RECT 108.01 17.115 112.05 20.895 ;
      RECT 114.05 17.115 118.09 20.895 ;
      RECT 112.05 14.685 114.05 23.55 ;
      RECT 108.01 10.905 118.09 14.685 ;
      RECT 114.05 4.47 118.09 8.25 ;
      RECT 112.05 3.63 114.05 10.905 ;
  END
END hbt_stack

END LIBRARY
