* Stand-in comparator with hysteresis for the chatter bench's tests
* OUT swings from 0 V to 1.8 V. The filter at the input stands in for a comparator's own bandwidth. The
* hysteresis is ngspice's hyst block, whose state holds between time points: a latch of behavioural
* sources switches early, because its loop settles in either state within one long time step.
.subckt standin_comparator IN VREF OUT hysteresis=20m offset=0 filter=1u
Rfilter IN FILTERED 1k
Cfilter FILTERED 0 {filter / 1k}
Einput DIFFERENCE 0 FILTERED VREF 1
Adecide DIFFERENCE DECIDED decide
.model decide hyst(in_low={offset - 0.01m} in_high={offset + 0.01m} hyst={hysteresis / 2}
+ out_lower_limit=0 out_upper_limit=1.8 input_domain=0.001m fraction=FALSE)
Rout DECIDED OUT 1k
Cout OUT 0 10p
.ends standin_comparator
