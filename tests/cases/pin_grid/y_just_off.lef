# Pin A ends 5 nm below the track y = 1.19 and starts above y = 0.85.
VERSION 5.7 ;
MACRO case_y_just_off
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.200 0.860 0.570 1.185 ;
    END
  END A
END case_y_just_off
END LIBRARY
