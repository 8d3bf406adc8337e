* LIGAF filter: Q=2.94 section, then Q=0.705 section, each with its CM feedback

* Both sections and both CM loops hang on one bias line, which both of the
* DAC's filter copies feed. The two reference diodes then average, and the
* sections' currents differ only by their own mirrors, not by two DAC copies.
.subckt ligaf_filter inp inn ib vcm outp outn avdd vss
* FIRST SECTION
xs1 inp inn ib cmc1 midp midn avdd vss ligaf_s1
xcm1 midp midn vcm ib cmc1 avdd vss ligaf_cmfb

* Magic extracts no p-well to deep n-well junction, so the junctions of s1's
* follower wells sit here, with the drawn wells' area and perimeter.
xd1 midp avdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1.36e-10 perim=4.72e-05
xd2 midn avdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1.36e-10 perim=4.72e-05

* SECOND SECTION
xs2 midp midn ib cmc2 outp outn avdd vss ligaf_s2
xcm2 outp outn vcm ib cmc2 avdd vss ligaf_cmfb
.ends ligaf_filter
