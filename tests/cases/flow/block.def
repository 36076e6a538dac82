VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 28320 33300 ) ;
ROW ROW_0 unit 4800 6660 N DO 39 BY 1 STEP 480 0 ;
ROW ROW_1 unit 4800 9990 FS DO 39 BY 1 STEP 480 0 ;
ROW ROW_2 unit 4800 13320 N DO 39 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
    - a_lsh lsh_1 + FIXED ( 4800 6660 ) N ;
    - b_lsh lsh_1
      + FIXED ( 4800 9990 ) FS ;
    - c_iso iso0_1 + PLACED ( 12000 6660 ) N ;
    - d_or sky130_fd_sc_hs__or2_1 + PLACED ( 12000 13320 ) N ;
    - TAP_0 sky130_fd_sc_hs__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 15840 9990 ) FS ;
    - FILLER_0_1 sky130_fd_sc_hs__fill_2 + SOURCE DIST + PLACED ( 16320 9990 ) FS ;
END COMPONENTS
SPECIALNETS 3 ;
    - VDDL ( PIN VDDL ) ( * VDDL ) + USE POWER
      + ROUTED met2 320 + SHAPE STRIPE ( 6000 0 ) ( 6000 6660 ) ;
    - VGND ( PIN VGND ) ( * VGND ) + USE GROUND
      + ROUTED met4 800 + SHAPE STRIPE ( 7640 6420 ) ( 7640 26880 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4800 6660 ) ( 23520 6660 ) ;
    - VPWR ( PIN VPWR ) ( * VPWR ) + USE POWER
      + ROUTED met4 800 + SHAPE STRIPE ( 10040 6420 ) ( 10040 26880 ) ;
END SPECIALNETS
END DESIGN
