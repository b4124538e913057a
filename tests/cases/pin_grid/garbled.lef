# A pin rectangle with a word where a number belongs.
VERSION 5.7 ;
MACRO case_garbled
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.230 one 0.570 1.330 ;
    END
  END A
END case_garbled
END LIBRARY
