# Written for tests/test_dlhr_layout.py: a RECT with three numbers.
MACRO ixsafe__case_1
  SIZE 0.920 BY 2.720 ;
  OBS
      LAYER met1 ;
        RECT 0.400 0.600 0.700 ;
  END
END ixsafe__case_1
