kasdeg noise, pump, filter and bias at the lock point
.include header.spice
.include cells.spice
.include stdcells.spice

.param vlock = 0.6
.param cvaractor = 534f
.param mode = 1
.csparam mode = {mode}

vsupply vdd 0 {vdd}

* bias, receiving diodes on the outputs this bench does not use
venable bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 1k
xbias bias_en ib_vco ib_div ib_buf iref vdd 0 kasdeg_bias
xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_div ib_div ib_div 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1

* pump current code 2, the default
ricp0 icp0 0 1k
ricp1 icp1 vdd 1k
ricp2 icp2 0 1k
ricp3 icp3 0 1k
rpreset preset 0 1k

* detector outputs held static, each complement through a kit inverter
vup_select up_select 0 1
vdn_select dn_select 0 1
bup up_drive 0 v = {vdd} * v(up_select)
bdn dn_drive 0 v = {vdd} * v(dn_select)
rup up_drive up 1k
rup_b up_drive up_b_in 1k
xup_b up_b up_b_in vdd 0 sg13g2_inv_1
rdn dn_drive dn 1k
rdn_b dn_drive dn_b_in 1k
xdn_b dn_b dn_b_in vdd 0 sg13g2_inv_1

xcp up up_b dn dn_b icp0 icp1 icp2 icp3 preset iref cp_out vdd 0 kasdeg_cp
xlpf cp_out vctrl 0 kasdeg_lpf

* varactor load from the oscillator bench, wiring estimates as in the pump testbench
cvaractor vctrl 0 {cvaractor}
cwire_cp cp_out 0 20f
cwire_vctrl vctrl 0 30f

* the pump output held at the lock point through 1 MH, so that the hold is open from 10 kHz up and its DC
* current is the pump's net current
vhold hold 0 {vlock}
lhold hold cp_out 1meg

* noise input, a current into the pump output
iin 0 cp_out dc 0 ac 1

* Mode 0 powers the circuit up in a transient and writes its node voltages, which mode 1 takes as
* node sets, because the operating point of the bias cell does not converge from zero at the slow
* corner.
.include nodeset.inc

.control
set filetype = ascii
if mode = 0
  tran 1n 2u 1.98u uic
  write warm.raw
  quit
end

* both on, as during the reset pulse
noise v(vctrl) iin dec 20 10k 40meg 1
setplot noise1
write pump_on.raw

* both off
alter vup_select = 0
alter vdn_select = 0
noise v(vctrl) iin dec 20 10k 40meg 1
setplot noise3
write pump_off.raw

* up only, as during a residue or DAC pulse
alter vup_select = 1
noise v(vctrl) iin dec 20 10k 40meg 1
setplot noise5
write pump_up.raw

* static currents, up only, then down only
op
let icp_up = abs(i(vhold))
print icp_up
alter vup_select = 0
alter vdn_select = 1
op
let icp_dn = abs(i(vhold))
print icp_dn
.endc
.end
