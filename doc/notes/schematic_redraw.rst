Schematic redraws
=================

Every leaf cell used to be a listing (cells/NAME.cell) that tools/mksch.py
typed out as a grid of symbols, each pin on a label and no wire. The cells
were redrawn in two steps, with every device, wire and label placed at chosen
coordinates, so that they read as circuits: first the two filter sections and
the common-mode feedback, then the bias, oscillator, comparator, level shifter
and DAC (second redraw, below). The listings and tools/mksch.py are gone; every
xschem/NAME.sch is a source, and xschem/ligaf_dac.sch is written by
tools/mkdac.py.

First redraw: ligaf_s1, ligaf_s2 and ligaf_cmfb
-----------------------------------------------

What was drawn
~~~~~~~~~~~~~~

* Inputs on the left, outputs on the right. avdd is a row of avdd symbols
  along the top and vss a row of vss symbols along the bottom, with the avdd
  and vss ports at the top and bottom left.
* Sections: the reference diode and the tail and follower-sink stacks sit at
  the bottom on one ib bias line. The gm1 pairs are above the tails, the pfet
  loads at the top with cmc on one gate line, and the followers M12 and M13
  (body wired to source) with their sinks on the right. The x-node wires run
  to the right through C_int (floating part between xp and xn, grounded part
  below). C_out sits between the outp and outn wires ahead of the output
  ports. In ligaf_s2 the well diodes D1 and D2 sit beside the followers, and
  the estimated wiring capacitors C25-C31 sit on their own nodes.
* Real wires for local connections. Net labels are used only for ports,
  rails and body pins, plus a few others. In the sections those are the
  outp/outn feedback to the gates of M5 and M7. In ligaf_cmfb it is the sn
  gate of M7. Each internal net also carries a wire name. The internal nets
  keep their names (xp, xn, tailp, tailpm, tailn, tailnm, refm, sinkp1..,
  sinkn1.., taila, stacka, ...). Wires cross without a junction dot three
  times in each section: the xp riser over xn, inn over the tailp riser, and
  outn over the outp column. They cross once in ligaf_cmfb (vref over
  taila).
* Units in parallel are one vector instance whose name lists the old
  names, for example name=M1A,M1B or name=C7,C9,C11,C13,C15,C17,C19. So every
  device keeps its old name (XM4 still exists for the probe
  @m.xligaf.xfilter.xs1.xm4). C_out units with swapped plates are a second
  instance drawn upside down.
* Each device has its size reason from the old listing as a short yellow text
  beside it. The title line and these notes carry the section comments of the
  listing (C_int and C_out totals, Q).
* Drawing details. Each nfet instance has text_size_8=0 to hide its nf=1
  text, where the body label sits. Each MIM cap has text_size_2=0 and
  text_size_5=0 to hide MF=1 and the model name, which are the same for
  all. The avdd/vss symbols (vdd.sym, gnd.sym) have global=false so that the
  netlist gets no .GLOBAL line. The diode area and perimeter are in m2 and
  m in the schematic, as mksch.py used to write them (see pwell_diode.rst).

Makefile (at the time): netlists came from every xschem/*.sch, and only the
cells that still had a listing got their schematic from tools/mksch.py.

How equality was shown
~~~~~~~~~~~~~~~~~~~~~~

The old netlists were made from the listings (make build at commit 4339946)
and copied to build/redraw/NAME.old.spice before any change. After the redraw
and make build::

    netgen -batch lvs "build/redraw/NAME.old.spice NAME" "build/xschem/NAME.spice NAME" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/redraw/NAME.lvs.txt

for NAME in ligaf_s1, ligaf_s2 and ligaf_cmfb, run on Fri Dec 25 03:48:31 UTC
2026. Results from build/redraw/NAME.lvs.txt:

=========== ==================================================== ===================================
cell        devices (before -> after parallel merge), both sides result
=========== ==================================================== ===================================
ligaf_s1    nfet_01v8_lvt 34->20, pfet_01v8 4->2,                Circuits match uniquely.
            cap_mim_m3_1 22->6; 28 devices, 21 nets
ligaf_s2    nfet_01v8_lvt 26->16, pfet_01v8 4->2, diode_pw2dn 2, Circuits match uniquely.
            cap_mim_m3_1 24->6, c 7; 33 devices, 17 nets
ligaf_cmfb  nfet_01v8_lvt 8, pfet_01v8 1, c 2;                   Circuits match uniquely.
            11 devices, 11 nets
=========== ==================================================== ===================================

Each run also reports "Netlists match uniquely." and "Cell pin lists are
equivalent." Netgen's sky130 setup compares only some properties and merges
parallel devices. So the netlists were also compared as text, with
continuation lines joined (build/redraw/textcheck.txt):

* ligaf_cmfb: identical line for line, apart from the sch_path comment.
* ligaf_s1, ligaf_s2: identical once the lines are sorted. That covers every
  name, model, W, L, nf, the ad/as/pd/ps/nrd/nrs expressions, the diode
  area/perim and the port order. The only change is the order of the
  alternating C_out units, and in ligaf_s2 of the floating C_int units C5-C12.
  Now C7, C9, ... C19 come before C8, C10, ... C20. These are identical units
  between the same two nodes, in a run of consecutive lines. The MIM model is
  a plain capacitor between c0 and c1. So a Monte Carlo run draws the same
  numbers for the same total, and no other device moves in the netlist.

The port orders are unchanged: ligaf_s1/ligaf_s2
``inp inn ib cmc outp outn avdd vss``, ligaf_cmfb ``sp sn vref ib cmc avdd vss``.

The drawings were looked at as PNGs. The command was
``xvfb-run -a xschem -q --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
--png --plotfile build/redraw/NAME.png xschem/NAME.sch``, plus
``xschem print png`` at 2800 x 1500 for detail. doc/ligaf_s1_schematic.png is
the 2800 x 1500 picture of ligaf_s1.

Second redraw: ligaf_bias, ligaf_osc, ligaf_comp, ligaf_lvlup, ligaf_dac
-----------------------------------------------------------------------

The same style as the first redraw: inputs left, outputs right, avdd (or
dvdd) symbols on the pfet sources at the top and vss symbols on the nfet
sources at the bottom, mirrors side by side, bias lines run above the avdd
symbols or below the vss symbols so that they cross no drain. A body on its
own source is a short wire from the body pin to the source pin along the
symbol (as M8-M11 in ligaf_s1); any other body carries a net label. Units in
parallel are one vector instance (name=MT1,...,MT12); where the name list is
long it is hidden and a short tag (MT1-12) sits in its place. Each device's
size reason from the old listing is a yellow note beside it, and the
listings' section comments are the notes under each title. On each nfet,
pfet and cap the nf=1, model and m=1 texts are hidden; nf=5 and nf=2 stay in
view.

* ligaf_bias: iref diode MN1-MN4 at the left on the iref gate line along the
  bottom, then MN17 into the pfet diode MP1, MP2, mirrored by MP7, MP8 into
  the vcm stack MN18-MN39, drawn as two columns of eleven joined by the vcm11
  wire, then the DAC sink MN5, MN6 and the comparator sink MN7-MN14 under its
  enable stack MN15, MN16. No wire crossings.
* ligaf_osc: MEN, the ramp capacitor C1-C6 and the reset switches MS1, MS2
  between the ramp and bot lines at the left, the run inverter beside MS2,
  the bot diode MB1-MB6 and mirror MM1-MM8 side by side with the pfet diode
  MP1-MP4 above, MP5 and MP6 feeding the two threshold cells, the second cell
  raised so that its foot sits on m1. ramp leaves over the top. No wire
  crossings; run and en reach MP7 and the inverter as port labels.
* ligaf_comp: bias at the top left, the pair M2 (inn), M1 (inp) under the
  fold arrays with the tail below, the cascodes and the mirror MMA, MMB side
  by side, then the clamp replica, the z and w clamps and the two gain
  stages. Two crossings without a junction dot: inn over the nb line, and fb
  over the fa column.
* ligaf_lvlup: input inverter, the latch (nb side MPB over MB, na side MPA3
  to MPA1 over MA, C1 on na) and the three output inverters. One crossing:
  the na line to the MPB gate over nb.
* ligaf_dac: tools/mkdac.py draws it, and its first text says so. The dvdd
  inverters in three columns at the left (code, trial, range and enable),
  the reference diode MD1-MD3 with the range switches MRB, MRC1, MRC2 above
  them, then one column per bit and one row per copy (s1, s2, o1-o4), each
  row ending in its series switch; the four oscillator rows join on the
  iosc line. ibdac, bit nodes and join lines are wires; the bit lines,
  rngb0/1 and oscb reach their gates as labels from the inverter outputs.

The old netlists were made with make netlists from the listings at commit
6f102d7 and kept in build/redraw/old/ before any change. After the redraw,
with cells/ and tools/mksch.py removed, make netlists with an empty HOME
rebuilt all eight build/xschem/*.spice, and::

    netgen -batch lvs "build/redraw/old/NAME.spice NAME" "build/xschem/NAME.spice NAME" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/redraw/NAME.lvs.txt

on Fri Dec 25 07:24 UTC 2026 gave:

=========== ===================================================== =================================
cell        devices (before -> after parallel merge), both sides   result
=========== ===================================================== =================================
ligaf_bias  nfet_01v8_lvt 39->28, pfet_01v8 4->2, c 5;             Circuits match uniquely.
            35 devices, 31 nets
ligaf_osc   nfet_01v8_lvt 36->16, pfet_01v8 8->5,                  Circuits match uniquely.
            cap_mim_m3_1 8->3, diode_pw2dn 3, c 7; 34 devices,
            21 nets
ligaf_comp  nfet_01v8_lvt 33->15, pfet_01v8 41->12, c 10;          Circuits match uniquely.
            37 devices, 17 nets
ligaf_lvlup nfet_01v8_lvt 6, pfet_01v8 8, cap_mim_m3_1 1, c 5;     Circuits match uniquely.
            20 devices, 12 nets
ligaf_dac   pfet_01v8 124, nfet_01v8_lvt 22, c 58;                 Circuits match uniquely.
            204 devices, 102 nets
=========== ===================================================== =================================

Each also reports "Cell pin lists are equivalent." The first four report
"Netlists match uniquely."; ligaf_dac reports "Netlists match with 35
symmetries." (the four oscillator copies are alike) and resolves them by
property value before its final result. The netlists are also byte for byte
the same as the old ones, sch_path comment included: every device line,
name, node, W, L, nf, mult, expression, diode area and port order, in the
same order, since the drawn schematics list their instances in the listings'
order (build/redraw/textcheck.py). So Monte Carlo draws are unchanged too.

Each drawing was looked at as a PNG (xvfb-run -a xschem -q --rcfile ...
--png, and xschem print png at 2800 x 1500 for detail), in build/redraw/png/.
