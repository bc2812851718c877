* loop: phase margin and loop gain of the CFIA loop with its load, choppers held by the real driver
.include cells/armodo.spice
.include benches/control_run.inc
.include benches/fixture.inc
.include benches/opguess_body.inc

Vcm bgnd 0 0
Vsp INP bl 0
Vsn br INN 0
Vdv DVDD 0 dc {dvdd}

* Choppers held in phase 1: chop_ck stays low.
Vck clks 0 0

XCR DVDD 0 CLK bias_en chop_ck run control_run
XA AVDD DVDD 0 INP INN REF OUTS OUT bias_en chop_ck run clk_ok armodo_body

* Tian's probe in the one wire from the output stage (OUTS) to the divider and pin (OUT)
Vpr OUT OUTS dc 0 ac 1
Ipr 0 OUT dc 0 ac 0

.control
set noaskquit
let pm_worst = 1000
let room_min = 1000
let cas_min = 1000
let lg_min = 1000
let fu_min = 1e12
let valid = 1
foreach half 0.005 -0.005
  alter vsp dc = $half
  alter vsn dc = $half
  alter @vpr[acmag] = 1
  alter @ipr[acmag] = 0
  op

  * a failed operating point falls back to a meaningless one
  let idd_ua = 1e6*i(vidd)
  let run_v = v(xa.xm.run_a)
  let out_ref = v(OUT) - v(REF)
  if idd_ua < 200 or idd_ua > 2000 or run_v < v(AVDD)/2 or abs(abs(out_ref) - 1) > 0.05
    echo "loop: the operating point is not the running amplifier's"
    let valid = 0
  end

  * X's room in its window
  let x_v = v(xa.xm.xs.x)
  let x_room_p = v(xa.xm.xs.cb) - v(xa.xm.xs.x)
  let x_room_n = v(xa.xm.xs.x) - v(xa.xm.xs.nb)
  print idd_ua out_ref x_v x_room_p x_room_n

  * VDS - VDSAT of each cascode on both sides: NMOS after CH3 (a, b), PMOS above CH4 (a is the diode side),
  * the sinks' own cascodes (a, b)
  let m_ncas_a = abs(@n.xa.xm.xs.xca.nsg13_hv_nmos[vds]) - abs(@n.xa.xm.xs.xca.nsg13_hv_nmos[vdss])
  let m_ncas_b = abs(@n.xa.xm.xs.xcb.nsg13_hv_nmos[vds]) - abs(@n.xa.xm.xs.xcb.nsg13_hv_nmos[vdss])
  let m_pcas_a = abs(@n.xa.xm.xs.xpa.nsg13_hv_pmos[vds]) - abs(@n.xa.xm.xs.xpa.nsg13_hv_pmos[vdss])
  let m_pcas_b = abs(@n.xa.xm.xs.xpb.nsg13_hv_pmos[vds]) - abs(@n.xa.xm.xs.xpb.nsg13_hv_pmos[vdss])
  let m_kcas_a = abs(@n.xa.xm.xs.xqa.nsg13_hv_nmos[vds]) - abs(@n.xa.xm.xs.xqa.nsg13_hv_nmos[vdss])
  let m_kcas_b = abs(@n.xa.xm.xs.xqb.nsg13_hv_nmos[vds]) - abs(@n.xa.xm.xs.xqb.nsg13_hv_nmos[vdss])
  print m_ncas_a m_ncas_b m_pcas_a m_pcas_b m_kcas_a m_kcas_b
  let m_min = m_ncas_a
  foreach m m_ncas_b m_pcas_a m_pcas_b m_kcas_a m_kcas_b
    if $m < m_min
      let m_min = $m
    end
  end
  if m_min < cas_min
    let cas_min = m_min
  end
  if x_room_p < room_min
    let room_min = x_room_p
  end
  if x_room_n < room_min
    let room_min = x_room_n
  end

  * loop gain from the two injections
  ac dec 20 0.1 100meg
  let v1 = v(OUT)
  let i1 = vpr#branch
  set first = $curplot
  alter @vpr[acmag] = 0
  alter @ipr[acmag] = 1
  ac dec 20 0.1 100meg
  let v2 = v(OUT)
  let i2 = vpr#branch
  let v1 = {$first}.v1
  let i1 = {$first}.i1
  let t = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac f_unity when tmag=1
  meas ac ph_unity find tph when tmag=1
  let lg_1hz_db = db(tmag[20])
  let pm = 180 + ph_unity
  print lg_1hz_db f_unity pm
  if pm < pm_worst
    let pm_worst = pm
  end
  if lg_1hz_db < lg_min
    let lg_min = lg_1hz_db
  end
  if f_unity < fu_min
    let fu_min = f_unity
  end
end

if valid > 0
  let x_room_min_v = room_min
  let lg_1hz_min_db = lg_min
  let f_unity_min_hz = fu_min
  let cas_margin_min_v = cas_min
  let pm_deg = pm_worst
  print x_room_min_v cas_margin_min_v lg_1hz_min_db f_unity_min_hz pm_deg
end
.endc
.end
