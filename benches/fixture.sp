* skbiquad testbench fixture: supplies, analog ground, tuning, reference and output load
* Parameters: vdd (corner), tramp (supply ramp), vt (tuning voltage).

* supply with a real edge
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* bench rail for the agnd source and the load, same edge
vbench vb 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vmid vmid 0 dc {vdd/2} pwl(0 0 {tramp} {vdd/2})

* analog ground from a 200 ohm source (400 ohm divider)
ragnd1 vb agnd 400
ragnd2 agnd 0 400

* tuning voltage through 10 kohm
vtune vts 0 dc {vt}
rtune vts vtune 10k

* 20 uA reference into the pin from a 10 Mohm, 1 pF source
iref 0 iref dc 20u
rref iref 0 10meg
cref iref 0 1p

* input source impedance
rinp ginp inp 100
rinn ginn inn 100

* device under test
xdut vdd 0 inp inn outp outn agnd vtune iref skbiquad

* load: the next section's vtoi and 50 fF of wiring per side
xload vb 0 outp outn lx lx lbias vtoi
ilbias vb lbias dc 20u
vlx lx 0 dc {vdd/2} pwl(0 0 {tramp} {vdd/2})
cwp outp 0 50f
cwn outn 0 50f
