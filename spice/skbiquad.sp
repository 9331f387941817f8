* skbiquad: 10 MHz balanced current-mode Sallen-Key lowpass biquad, top level

.subckt skbiquad vdd vss inp inn outp outn agnd vtune iref

* blocks
xvtoi vdd vss inp inn x1 x2 ivtoi vtoi
xcccs vdd vss x1 x2 b1 b2 vcm vcp vcn icccs cccs
xrcnet outp outn b1 b2 x1 x2 ar vtune vwell vss agnd rcnet
xcmfb vdd vss agnd outp outn b1 b2 vcm ar icmfb cmfb
xbias vdd vss iref agnd ivtoi icccs icmfb vcp vcn vwell bias

* estimated wiring, about 0.1 fF/um of Metal2 to Metal4 over the routes of a first floorplan;
* the nets that rcnet joins (x, b, a, ar, vwell) and its C1 bottom plates come from its extraction,
* and vcm and icmfb from that of cmfb, and vcm, vcp, vcn and icccs from that of cccs
cw_ivtoi ivtoi vss 30f

.ends skbiquad
