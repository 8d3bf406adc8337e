Schematic redraw of ligaf_s1, ligaf_s2 and ligaf_cmfb
=====================================================

Until now every leaf cell was a listing (cells/NAME.cell) that tools/mksch.py
typed out as a grid of symbols, each pin on a label and no wire. The two
filter sections and the common-mode feedback were redrawn, with every
device, wire and label placed at chosen coordinates, so that they read as
circuits, and their xschem/NAME.sch is now the source.

What was drawn
--------------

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

Makefile: netlists now come from every xschem/*.sch. Only cells that still
have a listing get their schematic from tools/mksch.py (a static pattern
rule over cells/*.cell), so make never tries to rebuild the three drawn
schematics.

How equality was shown
----------------------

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
