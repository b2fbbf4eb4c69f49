* leeway_coil: centre-tapped differential spiral as a pi model, outside the drawn core
.subckt leeway_coil tp tn ct vss

* inductance
L1 tp a 7.85n            ; 15.7 nH differential: with the active inductor in parallel, 4.0 GHz falls at AIC 1-2 (at 14.6 nH it fell at AIC 0, where FINE and AIF are weakest)
L2 b tn 7.85n

* series loss of the aluminium track
R1 a ct 9.33 tc1=3.9e-3  ; 18.7 ohm in all: Q ~11.6 at 4 GHz and 27 C, x1.38 at 125 C
R2 ct b 9.33 tc1=3.9e-3

* oxide and substrate under each half
C1 tp sp 35f             ; ~200 um coil
C2 tn sn 35f
R3 sp vss 150            ; patterned ground shield: substrate loss ~1/8 of the total
R4 sn vss 150
.ends leeway_coil
