* LIGAF analog top: bias, DAC, filter, replica oscillator, comparator, level shifter

.subckt ligaf avdd dvdd vss iref inp inn outp outn vcm
+ code0 code1 code2 code3 code4 code5 code6 code7
+ trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7
+ rng0 rng1 osc_en osc_run osc_out
* BIAS AND DAC
xbias avdd vss dvdd iref osc_en vcm ibdac ibcomp ligaf_bias
xdac avdd vss dvdd ibdac code0 code1 code2 code3 code4 code5 code6 code7
+ trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7 rng0 rng1 osc_en ibf ibf iosc ligaf_dac

* FILTER
xfilter inp inn ibf vcm outp outn avdd vss ligaf_filter

* REPLICA OSCILLATOR
xosc avdd vss dvdd iosc osc_en osc_run osc_out ramp vth ligaf_osc
xcomp ramp vth ibcomp osc_en fire avdd vss ligaf_comp
xlvlup avdd dvdd vss fire osc_out ligaf_lvlup
.ends ligaf
