* Vt is 25 mV times the coupling gain measured by the slope bench at tt with the drawn commutator and comparators (g = 0.631).
.param vt = 15.78m
.param cm = 0.9

* Closed-loop decks run this far past their measured span, so that a crossing near its end still
* gets its event.
.param tail = 20n
