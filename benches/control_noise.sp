Gyrex ring bias noise: bias and ring_control to the ring's frequency at 1 MHz

* the ring's frequency sensitivity to pbias and nbias at typical, N = 20, band 3, vctrl 0.606 V
.param k_pbias = -1.552e9
.param k_nbias = 2.587e9

* supply
vsupply vdd 0 {vdd}
venable enable_source 0 {vdd}
xenable_r enable_source enable 0 rppd w=0.5u l=1.9u b=0

* bias and control
xbias vdd 0 enable ipump iring iamp icomp bias
xcontrol vdd 0 enable iring vctrl pbias nbias ring_control
xpump_input ipump ipump vdd vdd sg13_lv_pmos w=80u l=4u ng=8
xamp_input iamp iamp vdd vdd sg13_lv_pmos w=4u l=2u
xcomp_input icomp icomp vdd vdd sg13_lv_pmos w=8u l=2u

* control voltage at the lock point through 1 kOhm
* The loop filter's own resistor is left out here, since the jitter budget counts it on its own line.
vtune tune_source 0 dc {0.505*vdd} ac 1
xtune_r tune_source vctrl 0 rppd w=0.5u l=1.9u b=0

* the ring's three starving pairs, drains held
xload_p1 load_p pbias vdd vdd sg13_lv_pmos w=25u l=0.26u ng=10
xload_n1 load_n nbias 0 0 sg13_lv_nmos w=10.8u l=0.26u ng=4
xload_p2 load_p pbias vdd vdd sg13_lv_pmos w=25u l=0.26u ng=10
xload_n2 load_n nbias 0 0 sg13_lv_nmos w=10.8u l=0.26u ng=4
xload_p3 load_p pbias vdd vdd sg13_lv_pmos w=25u l=0.26u ng=10
xload_n3 load_n nbias 0 0 sg13_lv_nmos w=10.8u l=0.26u ng=4
vload_p load_p 0 {vdd - 0.1}
vload_n load_n 0 0.1

* estimated wire loads of the top level
xw_vctrl vctrl 0 cparasitic c=20f
xw_pbias pbias 0 cparasitic c=10f
xw_nbias nbias 0 cparasitic c=10f
xw_iring iring 0 cparasitic c=20f

* frequency probe
efrequency frequency 0 poly(2) pbias 0 nbias 0 0 {k_pbias} {k_nbias}

.control
op
if v(pbias) < 0.1 | v(nbias) < 0.1
  echo "error: the ring bias did not start"
  quit 1
end
noise v(frequency) vtune dec 1 1e6 1e6
setplot noise1
let density_hz = onoise_spectrum
let bias_dbc_1mhz = 10*log10(density_hz^2/2e12)
echo "frequency_noise_hz = $&density_hz"
echo "bias_dbc_1mhz = $&bias_dbc_1mhz"
.endc

.end
