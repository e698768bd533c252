.subckt level_shift in out outb force vddd vdd vss

* INPUT STAGE ON VDDD
xinn inb in vss vss sg13_lv_nmos w=0.3u l=0.13u     ; minimum lv, drives one latch gate
xinp inb in vddd vddd sg13_lv_pmos w=0.6u l=0.13u   ; twice the nmos for mobility
xbfn inbuf inb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xinn
xbfp inbuf inb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; as xinp

* LATCH
* The latch always follows its input, and force acts on the outputs only, so the default never
* fights a valid input inside the latch.
xhalf lat latb inbuf vdd vss level_shift_half
xhalfb latb lat inb vdd vss level_shift_half
xcl vdd lat vdd vdd sg13_hv_pmos w=1u l=1u          ; gate cap to vdd, lat follows a vdd ramp
xclb vss latb vss vss sg13_hv_nmos w=1u l=1u        ; gate cap to vss, latb stays low on a ramp
xrn release force vss vss sg13_hv_nmos w=0.3u l=0.45u ; drives two gates
xrp release force vdd vdd sg13_hv_pmos w=0.6u l=0.4u  ; twice the nmos for mobility

* OUTPUT BUFFERS
* out follows latb and outb follows lat, through four stages with a taper of about 2.4 into
* 2048 switch gates (about 2.6 pF). A falling latch node is the fast one, so a line turns off
* before its partner turns on and the tree never joins two taps. The first stage of each chain
* puts the default on the outputs while force is high, whatever the latch holds.
xo1n o1 latb on1 vss sg13_hv_nmos w=0.6u l=0.45u    ; nand with release, out is latb and not forced
xo1r on1 release vss vss sg13_hv_nmos w=0.6u l=0.45u ; twice the width for the stack
xo1p o1 latb vdd vdd sg13_hv_pmos w=0.6u l=0.4u     ; twice the nmos for mobility
xo1q o1 release vdd vdd sg13_hv_pmos w=0.6u l=0.4u  ; pulls o1 high while forced
xo1h on1 release vdd vdd sg13_hv_pmos w=0.3u l=0.4u ; holds the stack node while forced
xo2n o2 o1 vss vss sg13_hv_nmos w=0.75u l=0.45u     ; taper step
xo2p o2 o1 vdd vdd sg13_hv_pmos w=1.5u l=0.4u       ; taper step
xo3n o3 o2 vss vss sg13_hv_nmos w=1.8u l=0.45u      ; taper step
xo3p o3 o2 vdd vdd sg13_hv_pmos w=3.6u l=0.4u       ; taper step
xo4n out o3 vss vss sg13_hv_nmos w=4u l=0.45u       ; about 2.5 ns fall into 2048 gates
xo4p out o3 vdd vdd sg13_hv_pmos w=8u l=0.4u        ; about 4 ns rise into 2048 gates
xb1n ob1 lat vss vss sg13_hv_nmos w=0.3u l=0.45u    ; nor with force, outb is lat or forced
xb1f ob1 force vss vss sg13_hv_nmos w=0.3u l=0.45u  ; pulls ob1 low while forced
xb1p ob1 lat ob1p vdd sg13_hv_pmos w=1.2u l=0.4u    ; twice the width for the stack
xb1q ob1p force vdd vdd sg13_hv_pmos w=1.2u l=0.4u  ; as xb1p
xb1h ob1p force vss vss sg13_hv_nmos w=0.3u l=0.45u ; holds the stack node while forced
xb2n ob2 ob1 vss vss sg13_hv_nmos w=0.75u l=0.45u   ; as xo2n
xb2p ob2 ob1 vdd vdd sg13_hv_pmos w=1.5u l=0.4u     ; as xo2p
xb3n ob3 ob2 vss vss sg13_hv_nmos w=1.8u l=0.45u    ; as xo3n
xb3p ob3 ob2 vdd vdd sg13_hv_pmos w=3.6u l=0.4u     ; as xo3p
xb4n outb ob3 vss vss sg13_hv_nmos w=4u l=0.45u     ; as xo4n
xb4p outb ob3 vdd vdd sg13_hv_pmos w=8u l=0.4u      ; as xo4p

* ESTIMATED WIRE LOADS
* The latch and buffer nodes cross the cell, which the 8 um pmos and the 8 um buffer devices make
* about 40 um long, and reach gates on both sides. That is about 120 um of metal1 at 0.085 fF/um
* (area and fringe terms of the kit's Magic extraction rules), doubled for coupling to the
* neighbouring lines, so 20 fF each.
xw_inb inb vss cparasitic c=2f
xw_inbuf inbuf vss cparasitic c=2f
xw_release release vss cparasitic c=2f
xw_on1 on1 vss cparasitic c=2f
xw_ob1p ob1p vss cparasitic c=2f
xw_lat lat vss cparasitic c=20f
xw_latb latb vss cparasitic c=20f
xw_o1 o1 vss cparasitic c=20f
xw_o2 o2 vss cparasitic c=20f
xw_o3 o3 vss cparasitic c=20f
xw_ob1 ob1 vss cparasitic c=20f
xw_ob2 ob2 vss cparasitic c=20f
xw_ob3 ob3 vss cparasitic c=20f

.ends level_shift

* One side of the latch. The pull-downs see only vddd on their gates, and the detector releases the
* shifters at a vddd of about 0.86 V at ss, -40 C and 3.6 V. There the pull-down carries 4.7 times
* the current of the cross-coupled pmos, both at vdd/2 (shifter bench, latch_ratio_trip).
.subckt level_shift_half node other data vdd vss
xpd node data vss vss sg13_hv_nmos w=3u l=0.45u     ; source on vss, the whole of vddd as gate drive
xpu node other vdd vdd sg13_hv_pmos w=0.3u l=8u     ; 4.7 times weaker than xpd at the rising trip, ss, -40 C, 3.6 V
.ends level_shift_half
