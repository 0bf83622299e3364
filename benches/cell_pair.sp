* cross-coupled npn13G2 reference pair by ac admittance
.include header.spice

.param ix = 0.5m
.param vbase = 2.0

vddh vddh 0 {vddh}

* bases and collectors at the core's base voltage, followers as in the cell; the tail is a bench source
vx_cm x_cm 0 {vbase}
vx_p x_p x_cm dc 0 ac 0.5
vx_n x_n x_cm dc 0 ac -0.5
xqx_p x_n x_p x_tail 0 npn13G2 Nx=2
xqx_n x_p x_n x_tail 0 npn13G2 Nx=2
ix x_tail 0 {ix}
xqf_p vddh x_p xf_p 0 npn13G2 Nx=2
xqf_n vddh x_n xf_n 0 npn13G2 Nx=2
if_p xf_p 0 1.5m
if_n xf_n 0 1.5m
cxload_p xf_p 0 30f
cxload_n xf_n 0 30f

.nodeset v(x_tail) = {vbase - 0.9} v(xf_p) = {vbase - 0.9} v(xf_n) = {vbase - 0.9}

.control
op
ac lin 161 2.9e9 3.7e9
let yx = -i(vx_p)
wrdata pair.txt real(yx) imag(yx)
.endc
.end
