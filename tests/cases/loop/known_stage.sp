* Known-answer loop for the loop bench's formula: an inverting transconductance stage with a known
* output resistance and capacitance drives a series RC load, and senses the load's capacitor. Its
* return ratio is gm*rout / (s*cl*rout + (1 + s*rl*cl)*(1 + s*rout*cout)). The test sets the
* parameters and adds the loop bench's own probe between amp_out (the stage) and pg (the load).
gstage amp_out 0 m 0 {gm}
rout amp_out 0 {rout}
cout amp_out 0 {cout}
rl pg m {rl}
cl m 0 {cl}
