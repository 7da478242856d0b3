# Written for tests/test_dlhr_layout.py: a 2-site cell whose only internal met1 (OBS, y
# 0.60 to 0.98) cuts the tracks at 0.51 and 0.85 and ends exactly 0.21 um under the one at 1.19,
# which stays open; the test moves that edge 0.005 um up to cut it too.
VERSION 5.7 ;
MACRO ixsafe__case_1
  CLASS CORE ;
  SIZE 0.920 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.300 0.300 2.400 ;
    END
  END A
  PIN VPWR
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.920 2.960 ;
    END
  END VPWR
  PIN VGND
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  OBS
      LAYER met1 ;
        RECT 0.400 0.600 0.700 0.980 ;
  END
END ixsafe__case_1
END LIBRARY
