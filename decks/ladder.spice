* ---------------------------------------------------------------------------
* decks/ladder.spice
* Distributed RC ladder of one net in N pi sections
* ---------------------------------------------------------------------------
* Net $net: $layer, $width_um um wide, $length_um um long
* Corner $corner at $temperature degC: R at that temperature, C nominal
.subckt ladder_$net near far
.param r_total=$r_total c_total=$c_total sections=$sections
.param r_section={r_total/sections} c_half={c_total/(2*sections)}
$section_lines
.ends ladder_$net
