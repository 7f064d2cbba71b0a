CROSH core bench
* ------------------------------------------------------------------------------
* core.spice   Core third harmonic, hold nodes driven by a balun
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_core.spice
.include $ROOT/spice/crosh_bias.spice

* supplies and bias
Vdd       vdd      0       {vdd}
Vss       vss      0       0
Vsleep    sleep    0       0
Vrail     rail     0       {vdd}
Ibias     rail     ibias   1u
Vpd       pd       0       0

* balun, 125/256 MHz at 0.4 Vpp differential about 0.9 V
Vcm       cm       0       0.9
Vdiff     half     0       SIN(0 0.1 0.48828125meg)
Ep        src_p    cm      half     0    1
En        src_n    cm      half     0    -1
Rhp       src_p    holdp   500
Rhn       src_n    holdn   500

* ADC load
Cadcp     voutp    0       150f
Cadcn     voutn    0       150f

Xcore     holdp holdn voutp voutn nbias sleep vdd vss crosh_core
Xbias     ibias pd nbias vdd vss crosh_bias

.option reltol=1e-6
.control
save voutp voutn
tran 2n 12.288u 0 2n
linearize voutp voutn

* 4096 samples of 2 ns span the last four periods exactly, so each harmonic
* falls on a bin
let difference = v(voutp) - v(voutn)
let last = length(time) - 1
let first = last - 4096
let record = difference[first, last - 1]
let phase = 2 * pi * 0.48828125e6 * time[first, last - 1]
let c1 = mean(record * cos(phase))
let s1 = mean(record * sin(phase))
let c3 = mean(record * cos(3 * phase))
let s3 = mean(record * sin(3 * phase))
let hd3_dbc = 10 * log10((c3 * c3 + s3 * s3) / (c1 * c1 + s1 * s1))
let gain = 2 * sqrt(c1 * c1 + s1 * s1) / 0.2
print hd3_dbc gain
.endc
.end
