Pfet of W=0.42, L=20 at ss
==========================

The osc bench stopped at ss with a fatal BSIM4 parameter check on the level
shifter's pull-up (pfet_01v8, W=0.42, L=20): pclm is negative in that model
bin at ss. W=0.42 with L=10 or 15, and W=0.5 or 1 with L=20, pass.

We replaced each pull-up by a stack of three W=0.42, L=10 devices, which also
weakens it as the pulse stretch needs.
