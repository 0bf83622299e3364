* oscillator: drawn cell (core and bank), level loop, varactors and coil

.include netlist/coil.sp

.subckt kasdeg_vco vctrl band0 band1 band2 band3 ibias out_p out_n vddh vdd vss wiring=1
xcell tank_p tank_n ct out_p out_n ibias trim tail band0 band1 band2 band3 vddh vdd vss kasdeg_vco_cell
xlevel tank_p tank_n ct trim vddh vss kasdeg_level
* the cell's isolated p-well under the degeneration pair; Magic extracts no isolbox, so its
* junctions are placed here, for the schematic and the extraction alike
xwell tail vddh vss isolbox l=20u w=15u

xvaractor tank_p tank_n vctrl vdd vss kasdeg_varactor
xcoil tank_p tank_n ct kasdeg_coil

* tank wiring of the drawn cell, from its extraction, for the schematic; wiring=0 with the extracted cell
cwire_p tank_p vss {40f * wiring}
cwire_n tank_n vss {40f * wiring}
cwire_pn tank_p tank_n {2f * wiring}
.ends kasdeg_vco
