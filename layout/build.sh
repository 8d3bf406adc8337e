#!/bin/sh
# Builds the ligaf_s1 layout into build/layout/ (ligaf_s1.mag, ligaf_s1.gds).
# Run from the project's root.
exec magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" layout/ligaf_s1.tcl
