LIGAF s1 section alone: differential response, its natural frequency and Q

* The Q=2.94 section alone at a fixed tail current of 0.82 nA a branch,
* which puts it near its 150 Hz place. The section's own CM feedback
* (ligaf_cmfb, schematic) holds the outputs on vcm, which is the level that
* ligaf_bias gives at each corner (schematic, 0.449 V tt, 0.494 V ss, 0.394 V
* ff; the corners' vcm parameter). The follower wells' p-well
* to deep n-well junctions are not extracted by Magic, so they sit here with
* the drawn wells' area (136 um2) and perimeter (47.2 um). The inputs are
* driven from vcm through 1 Mohm, and each output carries 1 pF.

.param ib=0.82n

* SUPPLY AND REFERENCES
vavdd avdd 0 {vdd}
vvcm vcm 0 {vcm}
iib avdd ib {ib}

* SECTION, CM LOOP AND WELL JUNCTIONS
.include $ROOT/build/xschem/ligaf_cmfb.spice
xs1 inp inn ib cmc outp outn avdd 0 ligaf_s1
xcm outp outn vcm ib cmc avdd 0 ligaf_cmfb
xd1 outp avdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1.36e-10 perim=4.72e-05
xd2 outn avdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1.36e-10 perim=4.72e-05

* INPUT AND LOAD
edriver driver_cm 0 vcm 0 1
vinp inp_drive driver_cm dc 0 ac 0.5
vinn inn_drive driver_cm dc 0 ac -0.5
rinp inp_drive inp 1meg
rinn inn_drive inn 1meg
coutp outp 0 1p
coutn outn 0 1p

.control
set num_threads=1
ac dec 400 1 10k
let h = v(outp)-v(outn)
let hmag = mag(h)
let hph = cph(h)*180/pi
meas ac h0 find hmag at=1
meas ac f0_hz when hph=-90
meas ac hf0 find hmag when hph=-90
let q = hf0/h0
print q
print f0_hz
print h0
.endc
.end
