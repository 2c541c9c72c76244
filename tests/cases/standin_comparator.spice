* Stand-in comparator with hysteresis for the chatter bench's tests
* OUT swings from 0 V to 1.8 V. The filter at the input stands in for a comparator's own bandwidth, and the
* hysteresis comes from the output's level fed back to the decision.
.subckt standin_comparator IN VREF OUT hysteresis=20m offset=0 filter=1u
Rfilter IN FILTERED 1k
Cfilter FILTERED 0 {filter / 1k}
Bdecide DECIDED 0 V = 1.8 * u(v(FILTERED) - v(VREF) - offset + hysteresis * (v(OUT) / 1.8 - 0.5))
Rout DECIDED OUT 1k
Cout OUT 0 10p
.ends standin_comparator
