kasdeg model fit, tank capacitance of every band against vctrl from its small-signal admittance
.include header.spice
.include cells.spice
.include netlist/coil.sp

.param vbank = 0.6
.param bandv = 8
.param vlow = -0.4
.param vstep = 0.05
.param vcount = 41
.param fstart = 3.0g
.param fstop = 4.2g
.param fcount = 7
.csparam vbank = {vbank}
.csparam bandv = {bandv}
.csparam vlow = {vlow}
.csparam vstep = {vstep}
.csparam vcount = {vcount}
.csparam fstart = {fstart}
.csparam fstop = {fstop}
.csparam fcount = {fcount}
.csparam supply = {vdd}

* supplies
vddh vddh 0 {vddh}
vdd vdd 0 {vdd}

* bias, the other outputs return to ground
ven en 0 {vdd}
xbias en ibias ib_div ib_buf ib_cp vdd 0 kasdeg_bias
vsink_div ib_div 0 0
vsink_buf ib_buf 0 0
vsink_cp ib_cp 0 0

vctl ctl_source 0 dc 0.5
rctl ctl_source vctrl 1k

vband0 b0_source 0 0
vband1 b1_source 0 0
vband2 b2_source 0 0
vband3 b3_source 0 0
rband0 b0_source band0 1k
rband1 b1_source band1 1k
rband2 b2_source band2 1k
rband3 b3_source band3 1k

* the oscillator of netlist/vco.sp without its coil, whose windings become DC paths that are open
* at the tank's frequency; the coil goes into the inductance and fixed capacitance that the
* transients fit
xcell tank_p tank_n ct out_p out_n ibias trim tail band0 band1 band2 band3 vddh vdd 0 kasdeg_vco_cell
xlevel tank_p tank_n ct trim vddh 0 kasdeg_level
xwell tail vddh 0 isolbox l=20u w=15u
xvaractor tank_p tank_n vctrl vdd 0 kasdeg_varactor
lchoke_p tank_p choke_p 1
rchoke_p choke_p ct 2.39
lchoke_n tank_n choke_n 1
rchoke_n choke_n ct 2.39
cwire_p tank_p 0 40f
cwire_n tank_n 0 40f
cwire_pn tank_p tank_n 2f
cload_p out_p 0 30f
cload_n out_n 0 30f

* one ampere into tank_p and out of tank_n, so the differential admittance is 1 / v(tank_p, tank_n)
iport tank_n tank_p dc 0 ac 1

.nodeset v(ct) = 2.05 v(tank_p) = 2.05 v(tank_n) = 2.05 v(xcell.bias) = 2.08
.nodeset v(xbias.va) = 0.74 v(xbias.vb) = 0.76 v(xbias.vx) = 0.66 v(xbias.pg) = 0.55 v(xbias.nbias) = 0.42 v(xbias.pbias) = 0.58
.nodeset v(xlevel.held) = 0 v(xlevel.delay) = {vddh} v(xlevel.hold) = 0

.control
option noinit
set appendwrite
set wr_singlescale
* counters live in the const plot, because every ac run makes a new current plot
setplot const
let points = 0

* every band at one control voltage
alter vctl dc = $&vbank
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        let level = supply * $b0
        alter vband0 dc = $&level
        let level = supply * $b1
        alter vband1 dc = $&level
        let level = supply * $b2
        alter vband2 dc = $&level
        let level = supply * $b3
        alter vband3 dc = $&level
        ac lin $&fcount $&fstart $&fstop
        let tank_c = imag(1 / (v(tank_p) - v(tank_n))) / (2 * pi * real(frequency))
        wrdata tank_ac.txt tank_c
        setplot const
        let points = points + 1
      end
    end
  end
end

* one band over the control voltage grid
foreach bit 0 1 2 3
  alter vband$bit dc = 0
end
let level = supply * floor(bandv / 8)
alter vband3 dc = $&level
let level = supply * (floor(bandv / 4) - 2 * floor(bandv / 8))
alter vband2 dc = $&level
let level = supply * (floor(bandv / 2) - 2 * floor(bandv / 4))
alter vband1 dc = $&level
let level = supply * (bandv - 2 * floor(bandv / 2))
alter vband0 dc = $&level
let k = 0
while k < vcount
  let level = vlow + k * vstep
  alter vctl dc = $&level
  ac lin $&fcount $&fstart $&fstop
  let tank_c = imag(1 / (v(tank_p) - v(tank_n))) / (2 * pi * real(frequency))
  wrdata tank_ac.txt tank_c
  setplot const
  let k = k + 1
  let points = points + 1
end
print points
.endc
.end
