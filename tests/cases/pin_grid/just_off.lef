# Pin A starts 5 nm right of the track x = 0.23 and ends before x = 0.69.
VERSION 5.7 ;
MACRO case_just_off
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.235 1.000 0.570 1.330 ;
    END
  END A
END case_just_off
END LIBRARY
