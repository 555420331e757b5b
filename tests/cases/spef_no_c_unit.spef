*SPEF "IEEE 1481-1998"
*DESIGN "metal2_2mm"
*DATE "Wed Dec 23 02:45:00 2026"
*VENDOR "ogwire"
*PROGRAM "ogwire.models.spef"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// Test case: metal2_2mm at typ in 4 sections as spef.format_spef writes it, its capacitance unit line then removed by tests/test_spef.py, which renews it when run as a script
// corner      typ
// temperature 25 C
// layer       Metal2
// width       0.2 um
// length      2000 um
// sections    4

*D_NET metal2_2mm 144.705926521

*CONN
*I driver:X O *D sg13g2_buf_4
*I receiver:A I *D sg13g2_buf_1

*CAP
1 driver:X 18.0882408151
2 metal2_2mm:1 36.1764816302
3 metal2_2mm:2 36.1764816302
4 metal2_2mm:3 36.1764816302
5 receiver:A 18.0882408151

*RES
1 driver:X metal2_2mm:1 237.582065217
2 metal2_2mm:1 metal2_2mm:2 237.582065217
3 metal2_2mm:2 metal2_2mm:3 237.582065217
4 metal2_2mm:3 receiver:A 237.582065217

*END
