rstring: the bias resistor and both strings of the matched pair, each alone, bodies on VSS
Vss vss 0 0
Vdd vdd 0 {vdd}
Bt top 0 V = v(vdd) / 12                     $ 0.1 V across each string at 1.2 V

Vbias top rp 0
Xbias rp vss vss bias_r
Va top ra 0
Vb top rb 0
Xpair ra vss rb vss vss rpair

.control
set num_threads=1
op
let r_bias_kohm = v(top) / i(vbias) / 1e3
let r_pair_a_kohm = v(top) / i(va) / 1e3
let r_pair_b_kohm = v(top) / i(vb) / 1e3
echo "r_bias_kohm = $&r_bias_kohm"
echo "r_pair_a_kohm = $&r_pair_a_kohm"
echo "r_pair_b_kohm = $&r_pair_b_kohm"
echo "end of bench"
.endc
.end
