* LIGAF analog top: bias, DAC, filter, replica oscillator, comparators, level shifters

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
* Both comparators hang on the one comparator bias line, so each runs at half
* of its former current.
xosc avdd vss dvdd iosc osc_en osc_run deca decb osc_out rampa rampb vth ligaf_osc
xcompa rampa vth ibcomp osc_en firea avdd vss ligaf_comp
xcompb rampb vth ibcomp osc_en fireb avdd vss ligaf_comp
xlvlupa avdd dvdd vss firea deca ligaf_lvlup
xlvlupb avdd dvdd vss fireb decb ligaf_lvlup
.ends ligaf
