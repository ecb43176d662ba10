synthetic top plates with set drifts over the hold and the trials

* PLATES
* Flat in every window of the droop bench. Between 2.55 us and 7.9 us they move by
* hold_pos and hold_neg, and between 8 us and 12.9 us they swing as in the trials
* and end moved by conversion_pos and conversion_neg.
vplate_pos top_pos 0 pwl(0 0.75 2u 0.75 2.01u 0.49 2.55u 0.49 7.9u {0.49 + hold_pos}
+ 8u {0.49 + hold_pos} 8.01u 0.71 10.5u 0.74 12.5u 0.749 12.51u {0.49 + hold_pos + conversion_pos})
vplate_neg top_neg 0 pwl(0 0.75 2u 0.75 2.01u 1.02 2.55u 1.02 7.9u {1.02 + hold_neg}
+ 8u {1.02 + hold_neg} 8.01u 0.79 10.5u 0.76 12.5u 0.751 12.51u {1.02 + hold_neg + conversion_neg})
* cuts the transient short at stop, as a step too small would
bstop stop 0 v = time > {stop} ? sqrt(-1) : 0
rstop stop 0 1k
