* =====================================================================
* dhavo_slicer_pair.spice  Slicer input pair, drawn cell
* =====================================================================

.subckt dhavo_slicer_pair s ga gb da db
xpa    da    ga    s      s     sg13_hv_pmos w=34u  l=0.45u ng=4  ; 3 mV sigma, 45 fF at the gate
xpb    db    gb    s      s     sg13_hv_pmos w=34u  l=0.45u ng=4
.ends dhavo_slicer_pair
