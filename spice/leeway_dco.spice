* leeway_dco: leeway_dco_core with leeway_coil across its tank, centre tap to vdd
* Not a listed cell: benches include it after the cells' netlist, so a drawn core keeps its layout.
.subckt leeway_dco vdd vss tp tn en ib_dco ib_ai aic0 aic1 cap0 cap1 cap2 cap3 cap4 aif0 aif1 aif2 fb0 fb1 fb2 fb3 fu0 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 gcb0 gcb1 gcb2 gcb3
Xcore vdd vss tp tn en ib_dco ib_ai aic0 aic1 cap0 cap1 cap2 cap3 cap4 aif0 aif1 aif2 fb0 fb1 fb2 fb3 fu0 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 gcb0 gcb1 gcb2 gcb3 leeway_dco_core
Xcoil tp tn vdd vss leeway_coil
.ends leeway_dco
