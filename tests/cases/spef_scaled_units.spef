*SPEF "IEEE 1481-1998"
*DESIGN "metal2_2mm"
*VENDOR "ogwire"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 10 FF
*R_UNIT 2 OHM
*L_UNIT 1 HENRY

// Test case: a net of 4 sections in units of 10 fF and 2 ohm, written by hand for tests/test_spef.py
// corner      typ
// temperature 25 C

*D_NET metal2_2mm 12

*CONN
*I driver:X O *D sg13g2_buf_4
*I receiver:A I *D sg13g2_buf_1

*CAP
1 driver:X 1.5
2 metal2_2mm:1 3
3 metal2_2mm:2 3
4 metal2_2mm:3 3
5 receiver:A 1.5

*RES
1 driver:X metal2_2mm:1 50
2 metal2_2mm:1 metal2_2mm:2 50
3 metal2_2mm:2 metal2_2mm:3 50
4 metal2_2mm:3 receiver:A 50

*END
