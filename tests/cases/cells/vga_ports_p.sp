* test cell: 1.5 pF at inp and 1.2 pF at inn with g1 high, half that with g1 low, 1.5 kohm at each output with g0 high and 1 kohm with g0 low
.subckt gimfo_vga vdd vss inp inn outp outn ibias vcm g0 g1
* the second capacitor of each input is bootstrapped away with g1 low
cp1 inp vss 0.75p
cp2 inp yp 0.75p
byp yp vss v = v(inp) * (1 - v(g1) / v(vdd))
cn1 inn vss 0.6p
cn2 inn yn 0.6p
byn yn vss v = v(inn) * (1 - v(g1) / v(vdd))
brp outp vss i = (v(outp) - v(vcm)) / (1000 + 500 * v(g0) / v(vdd))
brn outn vss i = (v(outn) - v(vcm)) / (1000 + 500 * v(g0) / v(vdd))
.ends gimfo_vga
