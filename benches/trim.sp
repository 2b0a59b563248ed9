* amplifier open-loop bench at one trim code
* ==============================================================================
* trim.sp
* Open-loop figures over seven levels, and noise at mid-output
* ==============================================================================
* Template filled in by haavo/measure.py, which replaces the fields between at
* signs. Outside the control block, the runs of one cell differ only in their
* .option, .nodeset, .temp and .param values, so that a mismatch sample draws
* the same devices in each ngspice process.

@models@
@conditions@

* supplies, references and trim pins
Vsupply  vdd     0  {vdd}  ac 0
Vvocm    vocm    0  {bench_vocm}
Vcm      cm      0  {bench_input_cm}  ac 0
Iref     0       ibias  {bench_ibias}
Vtrim0   trim0   0  {bit0*vdd}
Vtrim1   trim1   0  {bit1*vdd}
Vtrim2   trim2   0  {bit2*vdd}
Vtrim3   trim3   0  {bit3*vdd}
Vtrim4   trim4   0  {bit4*vdd}
Vtrim5   trim5   0  {bit5*vdd}

* output servo
* The floating source pins vod at DC only, and the servo moves the differential
* input until that source carries almost no current, so the amplifier holds
* the level by itself. With the outputs pinned, Newton converges much as in a
* plain operating point, and a latched stage has one solution like any other.
* The servo's low-pass corner is 1.6e-13 Hz, so even with a stage gm of 1 mS
* its loop gain crosses unity below 1 nHz and is under 1e-9 at 1 Hz. Its node
* half is half of vid, referred to ground, so that Newton's tolerance on it is
* about 1 uV and not relative to 0.35 V.
Vforce   outp    force  dc 0
Lforce   force   brk    1e12
Rbreak   brk     outn   1e-3
Bservo   servo   0      v = {bench_servo_limit} * atan(-{bench_servo_gain} * i(vforce) / {bench_servo_limit})
Rservo   servo   half   1e9
Cservo   half    0      1e3
Einp     biasp   fbp    half  0  1
Einn     biasn   fbn    half  0  -1
Vinp     inp     biasp  dc 0  ac 0.5
Vinn     inn     biasn  dc 0  ac 0.5 180

* closed loop of the loop-gain probe
* The output difference is fed back to the inputs with a gain of one through
* ideal sources, which load nothing, so a voltage injected at vprobe breaks the
* loop in AC only and gives the loop gain exactly (Middlebrook's method). The
* feedback gains are zero, and the servo's path is closed, until the control
* block alters them after the open-loop figures.
Esense   sense   0      outp  outn  1
Vprobe   back    sense  dc 0  ac 0
Efbp     fbp     cm     back  0     0
Efbn     fbn     cm     back  0     0

* loads and differential current injection
Cloadp   outp    0      {bench_load}
Cloadn   outn    0      {bench_load}
Iinject  outn    outp   dc 0  ac 0

* amplifier
@instance@

.control
set numdgt=10
foreach level @order@
  alter vforce dc = target_$level
  echo "level $level"

  * the operating point that a prediction reads: every node voltage, and the
  * drain and source currents of each transistor
  if full = 2
    op
    print all
@prints@
  end

  * common-mode loop, broken at cmfb by the probe copy of the netlist: a
  * voltage and then a current injected at the load devices' gates. The
  * output difference is held at the level by the loop of gain one in AC as
  * well, since the servo lets it run free above 1 nHz, and a free difference
  * at an outer level would feed back through cmfb as well.
  if full = 3
    alter rbreak r = 1e15
    alter efbp gain = -0.5
    alter efbn gain = 0.5
    let back_dc = -1 * target_$level
    alter vprobe dc = back_dc
    op
    let cm_vod = v(outp) - v(outn)
    print cm_vod
    alter v.xdut.vcmprobe acmag = 1
    ac dec 20 1 10g
    let cm_load = v(xdut.cmfb_loop)
    let cm_driver = v(xdut.@cm_driver@)
    wrdata @response@_voltage_$level cm_load cm_driver
    alter v.xdut.vcmprobe acmag = 0
    alter i.xdut.icmprobe acmag = 1
    ac dec 20 1 10g
    let cm_into_driver = i(v.xdut.vcmprobe)
    wrdata @response@_current_$level cm_into_driver
    alter i.xdut.icmprobe acmag = 0
  end

  * operating point
  if full = 1
    op
    let out_p = v(outp)
    let out_n = v(outn)
    let in_diff = v(inp) - v(inn)
    let supply = -i(vsupply)
    let force = i(vforce)
    print out_p out_n in_diff supply force
  end

  * output resistance, inputs held
  if full < 2
    alter iinject acmag = 1
    alter vinp acmag = 0
    alter vinn acmag = 0
    ac lin 1 1 1
    let rout = real(v(outp) - v(outn))
    print rout
  end

  * a search stops at the first latching level
  if stop = 1
    if rout <= 0
      break
    end
  end

  * gain at 1 Hz, and the open-loop response at the mid level
  if full = 1
    alter iinject acmag = 0
    alter vinp acmag = 0.5
    alter vinn acmag = 0.5
    ac lin 1 1 1
    let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
    let gain_re = real(gain)
    let gain_im = imag(gain)
    print gain_re gain_im
    if $level = mid_level
      ac dec 20 1 10g
      let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
      wrdata @response@ response

      * supply and input common mode to the output difference
      alter vinp acmag = 0
      alter vinn acmag = 0
      alter vsupply acmag = 1
      ac lin 1 1 1
      let from_supply_re = real(v(outp) - v(outn))
      let from_supply_im = imag(v(outp) - v(outn))
      print from_supply_re from_supply_im
      alter vsupply acmag = 0
      alter vcm acmag = 1
      ac lin 1 1 1
      let from_cm_re = real(v(outp) - v(outn))
      let from_cm_im = imag(v(outp) - v(outn))
      print from_cm_re from_cm_im
      alter vcm acmag = 0
    end
  end

  * output noise at mid-output
  * KLU has no noise analysis, so this run must be given a solver line
  * without klu. Its input reference is made from the response of the
  * full run.
  if full = 4
    noise v(outp, outn) vinp dec 10 1 100meg
    setplot noise1
    wrdata @response@ onoise_spectrum
  end
end

* loop gain at mid-output, with the servo's path opened and the loop closed
if full = 1
  alter rbreak r = 1e15
  alter efbp gain = -0.5
  alter efbn gain = 0.5
  op
  let loop_vod = v(outp) - v(outn)
  let loop_input_cm = (v(inp) + v(inn)) / 2
  let loop_output_cm = (v(outp) + v(outn)) / 2
  print loop_vod loop_input_cm loop_output_cm
  alter iinject acmag = 0
  alter vinp acmag = 0
  alter vinn acmag = 0
  alter vprobe acmag = 1
  ac lin 1 1 1
  let loop = -v(sense) / v(back)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  print loop_re loop_im
end
echo "bench done"
.endc

.end
