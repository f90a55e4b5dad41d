VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hbt_stack
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN hbt_stack 0 0 ;
  SIZE 124.98 BY 33.2 ;
  SYMMETRY X Y ;
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
      RECT 75.1 16.42 97.255 24.34 ;
      RECT 63.76 16.42 75.1 27.76 ;
      RECT 78.755 7.46 97.255 16.42 ;
    END
  END OUT
  PIN MID
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 76.33 12.25 97.255 13.805 ;
      RECT 41.405 19.88 62.33 24.34 ;
      RECT 76.33 24.67 97.255 26.225 ;
      RECT 76.33 5.575 97.255 7.13 ;
      RECT 62.33 3.03 76.33 28.77 ;
      RECT 41.405 7.46 62.33 11.92 ;
      RECT 76.33 17.995 97.255 19.55 ;
    END
  END MID
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
      RECT 4.115 4.47 16.975 8.25 ;
      RECT 4.115 23.55 16.975 27.33 ;
      RECT 16.975 20.895 18.975 28.17 ;
      RECT 18.975 23.55 31.835 27.33 ;
      RECT 4.115 17.115 31.835 20.895 ;
      RECT 16.975 14.685 18.975 17.115 ;
      RECT 4.115 10.905 31.835 14.685 ;
      RECT 18.975 4.47 31.835 8.25 ;
      RECT 16.975 3.63 18.975 10.905 ;
    END
  END IN
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 36.98 3.03 37.98 28.77 ;
    END
  END B1
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 100.68 3.03 101.68 29.77 ;
      RECT 100.68 29.77 119.37 30.17 ;
    END
  END B2
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 120.77 25.42 121.73 26.32 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 118.91 1.03 119.37 20.66 ;
      RECT 0.03 1.03 1.03 32.17 ;
      RECT 110.725 30.97 112.725 32.17 ;
      RECT 0.03 32.17 123.95 33.17 ;
      RECT 123.95 1.03 124.95 33.17 ;
      RECT 0.03 0.03 124.95 1.03 ;
      LAYER TopMetal1 ;
      RECT 66.28 4.3 72.58 10.6 ;
      RECT 39.18 3.03 61.33 4.3 ;
      RECT 39.18 4.3 66.28 7.45 ;
      RECT 39.18 7.45 61.33 28.77 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
      RECT 38.98 17.52 59.955 17.76 ;
      RECT 34.12 17.44 38.98 17.84 ;
      RECT 32.92 17.04 34.12 18.24 ;
      RECT 78.705 17.52 99.68 17.76 ;
      RECT 99.68 17.44 104.54 17.84 ;
      RECT 104.54 17.04 105.74 18.24 ;
      RECT 79.33 17.995 80.03 19.55 ;
      RECT 81.18 17.995 81.88 19.55 ;
      RECT 83.03 17.995 83.73 19.55 ;
      RECT 84.88 17.995 85.58 19.55 ;
      RECT 86.73 17.995 87.43 19.55 ;
      RECT 88.58 17.995 89.28 19.55 ;
      RECT 90.43 17.995 91.13 19.55 ;
      RECT 92.28 17.995 92.98 19.55 ;
      RECT 94.13 17.995 94.83 19.55 ;
      RECT 95.98 17.995 96.68 19.55 ;
      RECT 100.68 21 103.34 21.4 ;
      RECT 100.68 22.82 103.34 23.22 ;
      RECT 78.755 19.8 97.255 24.42 ;
      RECT 79.33 24.67 80.03 26.225 ;
      RECT 81.18 24.67 81.88 26.225 ;
      RECT 83.03 24.67 83.73 26.225 ;
      RECT 84.88 24.67 85.58 26.225 ;
      RECT 86.73 24.67 87.43 26.225 ;
      RECT 88.58 24.67 89.28 26.225 ;
      RECT 90.43 24.67 91.13 26.225 ;
      RECT 92.28 24.67 92.98 26.225 ;
      RECT 94.13 24.67 94.83 26.225 ;
      RECT 95.98 24.67 96.68 26.225 ;
      RECT 78.705 26.46 99.68 26.7 ;
      RECT 99.68 26.38 104.54 26.78 ;
      RECT 104.54 25.98 105.74 27.18 ;
      RECT 118.91 27.62 121.73 27.92 ;
      RECT 118.91 27.92 119.37 30.17 ;
      RECT 45.68 17.995 46.38 19.55 ;
      RECT 41.98 24.67 42.68 26.225 ;
      RECT 43.83 24.67 44.53 26.225 ;
      RECT 45.68 24.67 46.38 26.225 ;
      RECT 47.53 24.67 48.23 26.225 ;
      RECT 49.38 24.67 50.08 26.225 ;
      RECT 51.23 24.67 51.93 26.225 ;
      RECT 53.08 24.67 53.78 26.225 ;
      RECT 54.93 24.67 55.63 26.225 ;
      RECT 56.78 24.67 57.48 26.225 ;
      RECT 58.63 24.67 59.33 26.225 ;
      RECT 47.53 17.995 48.23 19.55 ;
      RECT 49.38 17.995 50.08 19.55 ;
      RECT 51.23 17.995 51.93 19.55 ;
      RECT 53.08 17.995 53.78 19.55 ;
      RECT 54.93 17.995 55.63 19.55 ;
      RECT 56.78 17.995 57.48 19.55 ;
      RECT 58.63 17.995 59.33 19.55 ;
      RECT 35.32 21 37.98 21.4 ;
      RECT 41.98 17.995 42.68 19.55 ;
      RECT 35.32 22.82 37.98 23.22 ;
      RECT 38.98 26.46 59.955 26.7 ;
      RECT 34.12 26.38 38.98 26.78 ;
      RECT 32.92 25.98 34.12 27.18 ;
      RECT 43.83 17.995 44.53 19.55 ;
      RECT 41.405 19.8 63.33 24.42 ;
      RECT 41.98 5.575 42.68 7.13 ;
      RECT 43.83 5.575 44.53 7.13 ;
      RECT 45.68 5.575 46.38 7.13 ;
      RECT 47.53 5.575 48.23 7.13 ;
      RECT 49.38 5.575 50.08 7.13 ;
      RECT 51.23 5.575 51.93 7.13 ;
      RECT 53.08 5.575 53.78 7.13 ;
      RECT 54.93 5.575 55.63 7.13 ;
      RECT 56.78 5.575 57.48 7.13 ;
      RECT 58.63 5.575 59.33 7.13 ;
      RECT 35.32 8.58 37.98 8.98 ;
      RECT 35.32 10.4 37.98 10.8 ;
      RECT 41.405 7.38 63.33 12 ;
      RECT 41.98 12.25 42.68 13.805 ;
      RECT 43.83 12.25 44.53 13.805 ;
      RECT 45.68 12.25 46.38 13.805 ;
      RECT 47.53 12.25 48.23 13.805 ;
      RECT 49.38 12.25 50.08 13.805 ;
      RECT 51.23 12.25 51.93 13.805 ;
      RECT 53.08 12.25 53.78 13.805 ;
      RECT 54.93 12.25 55.63 13.805 ;
      RECT 56.78 12.25 57.48 13.805 ;
      RECT 58.63 12.25 59.33 13.805 ;
      RECT 38.98 14.04 59.955 14.28 ;
      RECT 34.12 13.96 38.98 14.36 ;
      RECT 32.92 13.56 34.12 14.76 ;
      RECT 38.98 5.1 59.955 5.34 ;
      RECT 34.12 5.02 38.98 5.42 ;
      RECT 32.92 4.62 34.12 5.82 ;
      RECT 81.18 5.575 81.88 7.13 ;
      RECT 78.755 7.38 97.255 12 ;
      RECT 83.03 5.575 83.73 7.13 ;
      RECT 84.88 5.575 85.58 7.13 ;
      RECT 86.73 5.575 87.43 7.13 ;
      RECT 88.58 5.575 89.28 7.13 ;
      RECT 90.43 5.575 91.13 7.13 ;
      RECT 92.28 5.575 92.98 7.13 ;
      RECT 94.13 5.575 94.83 7.13 ;
      RECT 95.98 5.575 96.68 7.13 ;
      RECT 78.705 5.1 99.68 5.34 ;
      RECT 99.68 5.02 104.54 5.42 ;
      RECT 104.54 4.62 105.74 5.82 ;
      RECT 100.68 8.58 103.34 8.98 ;
      RECT 79.33 12.25 80.03 13.805 ;
      RECT 81.18 12.25 81.88 13.805 ;
      RECT 83.03 12.25 83.73 13.805 ;
      RECT 84.88 12.25 85.58 13.805 ;
      RECT 86.73 12.25 87.43 13.805 ;
      RECT 88.58 12.25 89.28 13.805 ;
      RECT 90.43 12.25 91.13 13.805 ;
      RECT 92.28 12.25 92.98 13.805 ;
      RECT 94.13 12.25 94.83 13.805 ;
      RECT 95.98 12.25 96.68 13.805 ;
      RECT 79.33 5.575 80.03 7.13 ;
      RECT 78.705 14.04 99.68 14.28 ;
      RECT 99.68 13.96 104.54 14.36 ;
      RECT 104.54 13.56 105.74 14.76 ;
      RECT 100.68 10.4 103.34 10.8 ;
      LAYER Metal2 ;
      RECT 39.18 0.03 61.33 1.03 ;
      RECT 32.92 4.62 34.12 5.82 ;
      RECT 104.54 4.62 105.74 5.82 ;
      RECT 41.405 5.575 59.905 7.13 ;
      RECT 78.755 7.46 97.255 11.92 ;
      RECT 41.405 12.25 59.905 13.805 ;
      RECT 32.92 13.56 34.12 14.76 ;
      RECT 104.54 13.56 105.74 14.76 ;
      RECT 32.92 17.04 34.12 18.24 ;
      RECT 104.54 17.04 105.74 18.24 ;
      RECT 41.405 17.995 59.905 19.55 ;
      RECT 78.755 19.88 97.255 24.34 ;
      RECT 41.405 24.67 59.905 26.225 ;
      RECT 32.92 25.98 34.12 27.18 ;
      RECT 104.54 25.98 105.74 27.18 ;
      RECT 39.18 32.17 61.33 33.17 ;
      RECT 110.725 30.97 112.725 33.17 ;
      LAYER Metal3 ;
      RECT 32.92 4.62 34.12 5.82 ;
      RECT 104.54 4.62 105.74 5.82 ;
      RECT 78.755 7.46 97.255 11.92 ;
      RECT 32.92 13.56 34.12 14.76 ;
      RECT 104.54 13.56 105.74 14.76 ;
      RECT 32.92 17.04 34.12 18.24 ;
      RECT 104.54 17.04 105.74 18.24 ;
      RECT 78.755 19.88 97.255 24.34 ;
      RECT 32.92 25.98 34.12 27.18 ;
      RECT 104.54 25.98 105.74 27.18 ;
      RECT 76.33 12.25 97.255 13.805 ;
      RECT 76.33 24.67 97.255 26.225 ;
      RECT 76.33 5.575 97.255 7.13 ;
      RECT 62.53 3.03 76.33 28.77 ;
      RECT 76.33 17.995 97.255 19.55 ;
      RECT 39.18 0.03 61.33 33.17 ;
      RECT 110.725 30.97 112.725 33.17 ;
      LAYER Metal4 ;
      RECT 32.92 4.62 34.12 5.82 ;
      RECT 104.54 4.62 105.74 5.82 ;
      RECT 78.755 7.46 97.255 11.92 ;
      RECT 32.92 13.56 34.12 14.76 ;
      RECT 104.54 13.56 105.74 14.76 ;
      RECT 32.92 17.04 34.12 18.24 ;
      RECT 104.54 17.04 105.74 18.24 ;
      RECT 78.755 19.88 97.255 24.34 ;
      RECT 32.92 25.98 34.12 27.18 ;
      RECT 104.54 25.98 105.74 27.18 ;
      RECT 62.53 3.03 76.33 28.77 ;
      RECT 39.18 0.03 61.33 33.17 ;
      RECT 110.725 30.97 112.725 33.17 ;
      LAYER Metal5 ;
      RECT 32.92 4.62 34.12 6.96 ;
      RECT 3.03 3.56 32.92 9.16 ;
      RECT 105.74 3.56 117.71 9.16 ;
      RECT 104.54 4.62 105.74 6.96 ;
      RECT 65.31 3.33 73.55 11.57 ;
      RECT 78.755 7.46 97.255 11.92 ;
      RECT 3.03 9.995 32.92 15.595 ;
      RECT 32.92 12.195 34.12 14.76 ;
      RECT 104.54 12.195 105.74 14.76 ;
      RECT 105.74 9.995 117.71 15.595 ;
      RECT 32.92 17.04 34.12 19.605 ;
      RECT 3.03 16.205 32.92 21.805 ;
      RECT 105.74 16.205 117.71 21.805 ;
      RECT 104.54 17.04 105.74 19.605 ;
      RECT 78.755 19.88 97.255 24.34 ;
      RECT 3.03 22.64 32.92 28.24 ;
      RECT 32.92 24.84 34.12 27.18 ;
      RECT 104.54 24.84 105.74 27.18 ;
      RECT 105.74 22.64 117.71 28.24 ;
      RECT 63.05 15.71 75.81 28.47 ;
      RECT 39.18 3.03 61.33 28.77 ;
      RECT 110.725 30.97 112.725 33.17 ;
      LAYER TopMetal1 ;
      RECT 106.685 4.47 110.725 8.25 ;
      RECT 110.725 27.33 112.725 33.17 ;
      RECT 106.685 23.55 116.765 27.33 ;
      RECT 106.685 17.115 110.725 20.895 ;
      RECT 112.725 17.115 116.765 20.895 ;
      RECT 110.725 14.685 112.725 23.55 ;
      RECT 106.685 10.905 116.765 14.685 ;
      RECT 112.725 4.47 116.765 8.25 ;
      RECT 110.725 3.63 112.725 10.905 ;
  END
END hbt_stack

END LIBRARY
