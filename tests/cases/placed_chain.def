# ---------------------------------------------------------------------------
# tests/cases/placed_chain.def
# Two flops and three gates, placed, for the placement estimate
# ---------------------------------------------------------------------------
# Cells sit far apart so that every net has wire length. n_across runs along
# one row (horizontal), n_down between rows at one x (vertical).
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN placed_chain ;
UNITS DISTANCE MICRONS 1000 ;

DIEAREA ( 0 0 ) ( 199680 45360 ) ;

ROW row_0  CoreSite 0 0     N  DO 416 BY 1 STEP 480 0 ;
ROW row_1  CoreSite 0 3780  FS DO 416 BY 1 STEP 480 0 ;
ROW row_2  CoreSite 0 7560  N  DO 416 BY 1 STEP 480 0 ;
ROW row_3  CoreSite 0 11340 FS DO 416 BY 1 STEP 480 0 ;
ROW row_4  CoreSite 0 15120 N  DO 416 BY 1 STEP 480 0 ;
ROW row_5  CoreSite 0 18900 FS DO 416 BY 1 STEP 480 0 ;
ROW row_6  CoreSite 0 22680 N  DO 416 BY 1 STEP 480 0 ;
ROW row_7  CoreSite 0 26460 FS DO 416 BY 1 STEP 480 0 ;
ROW row_8  CoreSite 0 30240 N  DO 416 BY 1 STEP 480 0 ;
ROW row_9  CoreSite 0 34020 FS DO 416 BY 1 STEP 480 0 ;
ROW row_10 CoreSite 0 37800 N  DO 416 BY 1 STEP 480 0 ;
ROW row_11 CoreSite 0 41580 FS DO 416 BY 1 STEP 480 0 ;

COMPONENTS 7 ;
  - u_inv    sg13g2_inv_1   + PLACED ( 19200 22680 ) N ;
  - u_tie    sg13g2_tiehi   + PLACED ( 48000 3780 ) FS ;
  - u_reg_a  sg13g2_dfrbp_1 + PLACED ( 38400 22680 ) N ;
  - u_buf    sg13g2_buf_1   + PLACED ( 153600 22680 ) N ;
  - u_nand   sg13g2_nand2_1 + PLACED ( 172800 37800 ) N ;
  - u_reg_b  sg13g2_dfrbp_1 + PLACED ( 172800 7560 ) N ;
  - u_inv_out sg13g2_inv_1  + PLACED ( 96000 41580 ) FS ;
END COMPONENTS

PINS 3 ;
  - clk + NET clk + DIRECTION INPUT + USE CLOCK
    + LAYER Metal3 ( -100 -100 ) ( 100 100 ) + PLACED ( 100 11340 ) N ;
  - in_a + NET in_a + DIRECTION INPUT + USE SIGNAL
    + LAYER Metal3 ( -100 -100 ) ( 100 100 ) + PLACED ( 100 24570 ) N ;
  - out_y + NET out_y + DIRECTION OUTPUT + USE SIGNAL
    + LAYER Metal3 ( -100 -100 ) ( 100 100 ) + PLACED ( 199580 24570 ) N ;
END PINS

NETS 8 ;
  - clk ( PIN clk ) ( u_reg_a CLK ) ( u_reg_b CLK ) + USE CLOCK ;
  - in_a ( PIN in_a ) ( u_inv A ) ( u_nand B ) + USE SIGNAL ;
  - n_inv ( u_inv Y ) ( u_reg_a D ) + USE SIGNAL ;
  - n_across ( u_reg_a Q ) ( u_buf A ) + USE SIGNAL ;
  - n_buf ( u_buf X ) ( u_nand A ) + USE SIGNAL ;
  - n_down ( u_nand Y ) ( u_reg_b D ) + USE SIGNAL ;
  - n_reset ( u_tie L_HI ) ( u_reg_a RESET_B ) ( u_reg_b RESET_B ) + USE SIGNAL ;
  - out_y ( u_reg_b Q ) ( u_inv_out A ) ( PIN out_y ) + USE SIGNAL ;
END NETS

END DESIGN
