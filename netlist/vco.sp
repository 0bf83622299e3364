* oscillator: drawn cell (core and bank), level loop, varactors and coil

.include netlist/coil.sp

.subckt kasdeg_vco vctrl band0 band1 band2 band3 ibias out_p out_n vddh vdd vss
xcell tank_p tank_n ct out_p out_n ibias trim band0 band1 band2 band3 vddh vdd vss kasdeg_vco_cell
xlevel tank_p tank_n ct trim vddh vss kasdeg_level
xvaractor tank_p tank_n vctrl vdd vss kasdeg_varactor
xcoil tank_p tank_n ct kasdeg_coil

* estimated wire load, tank routing to core, bank and varactors
cwire_p tank_p vss 15f
cwire_n tank_n vss 15f
cwire_pn tank_p tank_n 5f
.ends kasdeg_vco
