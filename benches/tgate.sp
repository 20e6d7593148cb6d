* Transmission gates, on-resistance of each switch kind over its node voltages
* Node ranges follow switch_volts of the sized design (views/if5m/design.toml).
.param top_low = 1.27 top_high = 1.53
.param vcm_low = 0.9 vcm_high = 0.9
.param input_low = 0.7 input_high = 1.1
.param output_low = 0.7 output_high = 1.1
.param cmfb_low = 0.64 cmfb_high = 1.1
.param half = 5m  $ 10 mV across each switch, matched by the 0.01 in the control block

Vdd vdd 0 {vdd}
Vsweep x 0 0

* Each switch is on, with 10 mV across it, centred on its node voltage
Eat at 0 value={top_low + v(x)*(top_high - top_low) + half}
Ebt bt0 0 value={top_low + v(x)*(top_high - top_low) - half}
Vst bt0 bt 0
Xtop vdd 0 at bt vdd 0 tgate_top

Eav av 0 value={vcm_low + v(x)*(vcm_high - vcm_low) + half}
Ebv bv0 0 value={vcm_low + v(x)*(vcm_high - vcm_low) - half}
Vsv bv0 bv 0
Xvcm vdd 0 av bv vdd 0 tgate_vcm

Eai ai 0 value={input_low + v(x)*(input_high - input_low) + half}
Ebi bi0 0 value={input_low + v(x)*(input_high - input_low) - half}
Vsi bi0 bi 0
Xinput vdd 0 ai bi vdd 0 tgate_input

Eao ao 0 value={output_low + v(x)*(output_high - output_low) + half}
Ebo bo0 0 value={output_low + v(x)*(output_high - output_low) - half}
Vso bo0 bo 0
Xoutput vdd 0 ao bo vdd 0 tgate_output

Eac ac 0 value={cmfb_low + v(x)*(cmfb_high - cmfb_low) + half}
Ebc bc0 0 value={cmfb_low + v(x)*(cmfb_high - cmfb_low) - half}
Vsc bc0 bc 0
Xcmfb vdd 0 ac bc vdd 0 tgate_cmfb

.control
set num_threads=1
dc Vsweep 0 1 0.125
let r_top = 0.01/abs(i(vst))/1000
let r_vcm = 0.01/abs(i(vsv))/1000
let r_input = 0.01/abs(i(vsi))/1000
let r_output = 0.01/abs(i(vso))/1000
let r_cmfb = 0.01/abs(i(vsc))/1000
meas dc ron_top_kohm max r_top
meas dc ron_vcm_kohm max r_vcm
meas dc ron_input_kohm max r_input
meas dc ron_output_kohm max r_output
meas dc ron_cmfb_kohm max r_cmfb
let top_low_kohm = r_top[0]
let top_high_kohm = r_top[8]
let vcm_low_kohm = r_vcm[0]
let vcm_high_kohm = r_vcm[8]
let input_low_kohm = r_input[0]
let input_high_kohm = r_input[8]
let output_low_kohm = r_output[0]
let output_high_kohm = r_output[8]
let cmfb_low_kohm = r_cmfb[0]
let cmfb_high_kohm = r_cmfb[8]
print top_low_kohm top_high_kohm vcm_low_kohm vcm_high_kohm input_low_kohm input_high_kohm
print output_low_kohm output_high_kohm cmfb_low_kohm cmfb_high_kohm
.endc
.end
