* leeway_coil: centre-tapped differential spiral as a pi model, outside the drawn core
.subckt leeway_coil tp tn ct vss

* inductance
L1 tp a 6.95n            ; 13.9 nH differential: re-centred on the extracted core, whose wiring adds ~40 fF a side of tank C (15.7 nH left fast at 3.53-3.97 GHz)
L2 b tn 6.95n

* series loss of the aluminium track
R1 a ct 10.0 tc1=3.9e-3  ; 20 ohm in all: Q ~11.8 at 4 GHz and 27 C, x1.38 at 125 C
R2 ct b 10.0 tc1=3.9e-3

* oxide and substrate under each half
C1 tp sp 31f             ; ~180 um coil
C2 tn sn 31f
R3 sp vss 150            ; patterned ground shield: substrate loss ~1/8 of the total
R4 sn vss 150
.ends leeway_coil
