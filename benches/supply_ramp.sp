* amplifier supply ramp
* ==============================================================================
* supply_ramp.sp
* Closed loop of gain 10 while the supply ramps up
* ==============================================================================
* Template filled in by benches/supply_ramp.py. The trim pins follow the supply
* through their bits, while the bias current and vocm are present from t = 0.

@models@
@conditions@

* supply ramp, references and trim pins
Vsupply  vdd     0  pwl(0 0 {ramp} {vdd} {stop} {vdd})
Vvocm    vocm    0  {bench_vocm}
Iref     0       ibias  {bench_ibias}
Etrim0   trim0   0  vdd  0  {bit0}
Etrim1   trim1   0  vdd  0  {bit1}
Etrim2   trim2   0  vdd  0  {bit2}
Etrim3   trim3   0  vdd  0  {bit3}
Etrim4   trim4   0  vdd  0  {bit4}
Etrim5   trim5   0  vdd  0  {bit5}

* differential source held at zero
Vsource  source  0  0

* feedback of one tenth of the output difference
Binp     inp     0  v = {bench_input_cm} + 0.5 * (v(source) - {beta} * v(outp, outn))
Binn     inn     0  v = {bench_input_cm} - 0.5 * (v(source) - {beta} * v(outp, outn))

* loads
Cloadp   outp    0  {bench_load}
Cloadn   outn    0  {bench_load}

* amplifier
@instance@

.control
set numdgt=10
set wr_singlescale
tran @step@ @stop@
let cm = (v(outp) + v(outn)) / 2
let vod = v(outp) - v(outn)
wrdata @wave@ cm vod
echo "bench done"
.endc

.end
