.subckt level_shift in out outb vddd vdd vss

* INPUT STAGE ON VDDD
xinn inb in vss vss sg13_lv_nmos w=0.3u l=0.13u     ; minimum lv, drives one latch gate
xinp inb in vddd vddd sg13_lv_pmos w=0.6u l=0.13u   ; twice the nmos for mobility
xbfn inbuf inb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xinn
xbfp inbuf inb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; as xinp

* LATCH
* The pull-downs see only vddd on their gates, so they are made several times
* stronger than the long cross-coupled pmos at ss, -40 C, vdd 3.6 V, vddd 1.08 V.
xpd1 lat inbuf vss vss sg13_hv_nmos w=2u l=0.45u    ; wins over xpu1 with 1.08 V of gate drive
xpd2 latb inb vss vss sg13_hv_nmos w=2u l=0.45u     ; as xpd1
xpu1 lat latb vdd vdd sg13_hv_pmos w=0.3u l=1u      ; long so the pull-downs win
xpu2 latb lat vdd vdd sg13_hv_pmos w=0.3u l=1u      ; as xpu1
xdef latb force vss vss sg13_hv_nmos w=1u l=0.45u   ; far stronger than xpu2, so the default always wins
xcl vdd lat vdd vdd sg13_hv_pmos w=1u l=1u          ; gate cap to vdd, lat follows a vdd ramp
xclb vss latb vss vss sg13_hv_nmos w=1u l=1u       ; gate cap to vss, latb stays low on a ramp

* VDDD DETECTOR
* det is high while vddd is absent and then forces latb low through xdef. The pull-up
* path passes a diode and a pmos gated by vddd, so it carries only a few nA once vddd
* is up. xkeep shorts the diode while vddd is absent, which gives det a full high
* level and about 0.25 V of hysteresis.
xsns det vddd vss vss sg13_hv_nmos w=0.3u l=2u      ; sets the trip points with xlim
xdio vdd vdd mid vss sg13_hv_nmos w=0.3u l=2u       ; one vth drop, cuts the static current
xkeep mid ok vdd vdd sg13_hv_pmos w=0.3u l=2u       ; bypass of xdio, small enough for xsns to win
xlim mid vddd det vdd sg13_hv_pmos w=0.15u l=10u    ; narrow and long, weak and little gate area to vddd
xcdet vdd det vdd vdd sg13_hv_pmos w=1u l=2u        ; gate cap to vdd, det follows a vdd ramp
xcvddd vss vddd vss vss sg13_hv_nmos w=6u l=6u      ; holds a floating vddd down on a vdd ramp, hv oxide does not leak
xokn ok det vss vss sg13_hv_nmos w=0.3u l=1u        ; long, det moves slowly
xokp ok det vdd vdd sg13_hv_pmos w=0.3u l=1u        ; as xokn
xfon force ok vss vss sg13_hv_nmos w=0.3u l=0.45u   ; drives one gate only
xfop force ok vdd vdd sg13_hv_pmos w=0.6u l=0.4u    ; twice the nmos for mobility

* OUTPUT BUFFERS
* Taper of about four per stage into 2048 switch gates (about 2.6 pF).
xo1n o1 lat vss vss sg13_hv_nmos w=0.3u l=0.45u     ; smallest load on the latch
xo1p o1 lat vdd vdd sg13_hv_pmos w=0.6u l=0.4u      ; twice the nmos for mobility
xo2n o2 o1 vss vss sg13_hv_nmos w=1u l=0.45u        ; taper step
xo2p o2 o1 vdd vdd sg13_hv_pmos w=2u l=0.4u         ; taper step
xo3n out o2 vss vss sg13_hv_nmos w=4u l=0.45u       ; about 2.5 ns fall into 2048 gates
xo3p out o2 vdd vdd sg13_hv_pmos w=8u l=0.4u        ; about 4 ns rise into 2048 gates
xb1n ob1 latb vss vss sg13_hv_nmos w=0.3u l=0.45u   ; mirror of the out chain
xb1p ob1 latb vdd vdd sg13_hv_pmos w=0.6u l=0.4u    ; as xo1p
xb2n ob2 ob1 vss vss sg13_hv_nmos w=1u l=0.45u      ; as xo2n
xb2p ob2 ob1 vdd vdd sg13_hv_pmos w=2u l=0.4u       ; as xo2p
xb3n outb ob2 vss vss sg13_hv_nmos w=4u l=0.45u     ; as xo3n
xb3p outb ob2 vdd vdd sg13_hv_pmos w=8u l=0.4u      ; as xo3p

* ESTIMATED WIRE LOADS
* Every inner node gets 2 fF of wiring, so that no node of the detector and latch loops is left
* without capacitance when they trip during a supply ramp.
xw_inb inb vss cparasitic c=2f
xw_inbuf inbuf vss cparasitic c=2f
xw_lat lat vss cparasitic c=2f
xw_latb latb vss cparasitic c=2f
xw_det det vss cparasitic c=2f
xw_mid mid vss cparasitic c=2f
xw_ok ok vss cparasitic c=2f
xw_force force vss cparasitic c=2f
xw_o1 o1 vss cparasitic c=2f
xw_o2 o2 vss cparasitic c=2f
xw_ob1 ob1 vss cparasitic c=2f
xw_ob2 ob2 vss cparasitic c=2f

.ends level_shift
