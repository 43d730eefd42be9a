VERSION 5.8 ;
DESIGN mdac_logic ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 5 ;
    - ANTENNA_1 sky130_fd_sc_hd__diode_2 + PLACED ( 9660 10880 ) N ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 10120 10880 ) N ;
    - TAP_TAPCELL_ROW_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 10580 10880 ) N ;
    - u1 sky130_fd_sc_hd__inv_1 + PLACED ( 11040 10880 ) N ;
    - u2 sky130_fd_sc_hd__buf_4 + PLACED ( 12420 10880 ) N ;
END COMPONENTS
NETS 3 ;
    - a ( PIN a ) ( ANTENNA_1 DIODE ) ( u1 A ) + USE SIGNAL ;
    - n1 ( u1 Y ) ( u2 A ) + USE SIGNAL ;
    - y ( PIN y ) ( u2 X ) + USE SIGNAL ;
END NETS
END DESIGN
