* Comparator noise estimate
.include circuits/comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ngspice has no periodic noise analysis, so noise_uv_rms is an estimate.
* The comparator decides while its input pair integrates onto the drains,
* so the figure is the pair's input-referred density from .noise, taken on a
* replica of one input device at its integration bias (gate at the common
* mode, drain at 3/4 of VDDA), doubled for the pair and integrated from
* 10 kHz up to 1/(2 Tint). Tint is measured on the comparator in a transient
* with the real strobe, from the strobe edge until the common mode of the
* drains has fallen to VDDA/2. The latch devices, which add noise only once
* regeneration starts, are left out.

.param period={1/1.2e6} vcm=0.5 difference=3.5m
.csparam period={period}

* supplies
VDDA vdda 0 {vdd}
VDD vdd 0 {vdd}

* strobe from the low phase of the bench clock
* The 1 ns edges are drawn in ten steps to avoid 'timestep too small' at the
* kit inverter.
VCLK clock 0 PWL(0 {vdd} {period/2} {vdd}
+ {period/2+0.1n} {0.9*vdd} {period/2+0.2n} {0.8*vdd} {period/2+0.3n} {0.7*vdd} {period/2+0.4n} {0.6*vdd} {period/2+0.5n} {0.5*vdd}
+ {period/2+0.6n} {0.4*vdd} {period/2+0.7n} {0.3*vdd} {period/2+0.8n} {0.2*vdd} {period/2+0.9n} {0.1*vdd} {period/2+1.0n} {0.0*vdd}
+ {period-1n} 0 {period-1n+0.1n} {0.1*vdd} {period-1n+0.2n} {0.2*vdd} {period-1n+0.3n} {0.3*vdd} {period-1n+0.4n} {0.4*vdd} {period-1n+0.5n} {0.5*vdd}
+ {period-1n+0.6n} {0.6*vdd} {period-1n+0.7n} {0.7*vdd} {period-1n+0.8n} {0.8*vdd} {period-1n+0.9n} {0.9*vdd} {period-1n+1.0n} {1.0*vdd}) r=0
RCLK clock clk 100
XINV clkb clk vdd 0 sg13g2_inv_1
XGATE strobe clkb vdd vdd 0 sg13g2_lgcp_1
XCWC clkb 0 cparasitic c=1f
XCWS strobe 0 cparasitic c=2f

* top plates
VINP srcp 0 {vcm+difference/2}
VINN srcn 0 {vcm-difference/2}
RSP srcp inp 100k
RSN srcn inn 100k
XCP inp 0 cap_cmim w=16.7u l=16.7u
XCN inn 0 cap_cmim w=16.7u l=16.7u
XCWP inp 0 cparasitic c=15f
XCWN inn 0 cparasitic c=15f

* comparator and its loads
XDUT inp inn strobe comp_p comp_n vdda 0 comparator
XBUFP outp comp_p vdd 0 sg13g2_buf_1
XBUFN outn comp_n vdd 0 sg13g2_buf_1
XCWOP outp 0 cparasitic c=2f
XCWON outn 0 cparasitic c=2f
.nodeset v(comp_p)=0 v(comp_n)={vdd}

* replica of one input device at its integration bias
* The drain current is sensed into a voltage for .noise only.
VGATE gate 0 DC {vcm} AC 1
VDRAIN drainbias 0 {0.75*vdd}
VSENSE drainbias drain 0
XREPLICA drain gate 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
HSENSE sense 0 VSENSE 1k

.control
* time the integration phase of the second strobe
save v(strobe) v(vdda) v(xdut.xp) v(xdut.xn)
let stop = 2*period
tran 1n $&stop 0 20n
meas tran supply find v(vdda) at=10n
let half = supply/2
let drains = (v(xdut.xp)+v(xdut.xn))/2
meas tran strobe_at when v(strobe)=$&half rise=2
meas tran drained_at when drains=$&half fall=1 td=$&strobe_at
setplot const
let integration = tran1.drained_at-tran1.strobe_at
let bandwidth = 1/(2*integration)

* take the noise of the replica
save all
noise v(sense) VGATE dec 20 10k $&bandwidth
setplot const
let device = noise2.inoise_total

* report
let integration_ps = 1e12*integration
let bandwidth_ghz = 1e-9*bandwidth
let noise_uv_rms = 1e6*sqrt(2)*device
echo "integration_ps = $&integration_ps"
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "noise_uv_rms = $&noise_uv_rms"
.endc
.end
