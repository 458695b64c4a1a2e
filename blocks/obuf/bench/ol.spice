* ol: open-loop gain, GBW, PM, gain margin, peaking, PSRR and CMRR with the
* loop closed for DC only: OUT returns to INN through 1e9 H (open above ~1 mHz),
* INN is AC-driven from VA through 1 F, INP at mid-supply. Gains use the node
* voltages at INP/INN, so the L/C dividers do not enter. Load 2 kOhm || 20 pF.
* Second method for loop's figures (another deck, another way of opening the
* loop, its own crossing search): with no load current and with the buffer
* sourcing and sinking 1 mA. The crossing search walks the sweep once and
* interpolates on log frequency; loop.spice's margins.ctl interpolates on linear
* frequency.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 dc {vdd} ac 0
VMID mid 0 {vdd/2}
VIN in0 0 {vdd/2}
VCM inp in0 dc 0 ac 0
VA va 0 dc 0 ac 1
CA va inn 1
LF out inn 1e9
X1 vdd 0 inp inn out obuf
RL out mid 2k
CL out 0 20p
IL out 0 dc 0
.control
set num_threads=1
* 1) to 3) differential, AC on INN only, at IL = 0, +1 mA (sourced), -1 mA (sunk)
foreach il 0 1m -1m
  alter @il[dc] = $il
  ac dec 30 1 2g
end
alter @il[dc] = 0
* 4) the same at 1 kHz only, 5) AC on VDD, 6) same AC on both inputs
ac lin 1 1k 1k
let adm = abs(v(out)/(v(inp) - v(inn)))
alter @va[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1k 1k
let avdd = abs(v(out)/v(vdd))
alter @vdd[acmag] = 0
alter @va[acmag] = 1
alter @vcm[acmag] = 1
ac lin 1 1k 1k
let acm = abs(v(out)/v(inp))
let psrr_db = 20*log10(ac4.adm/ac5.avdd)
let cmrr_db = 20*log10(ac4.adm/ac6.acm)
alter @vcm[acmag] = 0
echo "psrr_db $&psrr_db" > results.txt
echo "cmrr_db $&cmrr_db" >> results.txt
* each load: A = v(out)/(v(inp) - v(inn)); the worst phase margin over all 0 dB
* crossings, the gain margin at every phase crossing of -180 deg (mod 360) and
* at every point back above 0 dB after the first falling crossing (GBW), the
* peaking of A/(1+A)
foreach p ac1 ac2 ac3
  setplot $p
  let a = v(out)/(v(inp) - v(inn))
  let g = db(a)
  let ph = 180/pi*cph(a)
  let lf = log10(real(frequency))
  let npt = length(g)
  let worstpm = 999
  let worstgm = 999
  let ugf = 0
  let fell = 0
  let j = 0
  while j < npt - 1
    let ga = g[j]
    let gb = g[j+1]
    let pa = ph[j]
    let pb = ph[j+1]
    if ga*gb <= 0
      let r = ga/(ga - gb)
      let pc = pa + r*(pb - pa)
      let wrapped = pc - 360*floor(pc/360)
      let worstpm = min(worstpm, wrapped - 180)
      if ga > 0
        if ugf = 0
          let ugf = 10^(lf[j] + r*(lf[j+1] - lf[j]))
        end
        let fell = 1
      end
    end
    * back above 0 dB after the crossover: a resonance with no margin
    if fell > 0
      if gb > 0
        let worstgm = min(worstgm, -gb)
      end
    end
    let ka = floor((pa - 180)/360)
    let kb = floor((pb - 180)/360)
    if ka ne kb
      let target = 360*max(ka, kb) + 180
      let r = (pa - target)/(pa - pb)
      let worstgm = min(worstgm, -(ga + r*(gb - ga)))
    end
    let j = j + 1
  end
  if worstgm > 998
    let worstgm = -g[npt-1]
  end
  let cl = db(a/(1 + a))
  let pk = vecmax(cl) - cl[0]
  let dcg = g[0]
end
* the phase margin is 180 deg plus the phase, wrapped to -180..180 deg:
* a crossing at -100 deg reads 80, at -192 deg -12 (wrapped: the phase
* taken to 0..360 deg, less 180)
echo "dc_gain_db $&ac1.dcg" >> results.txt
let gbw_mhz = ac1.ugf/1e6
echo "gbw_mhz $&gbw_mhz" >> results.txt
echo "pm_deg $&ac1.worstpm" >> results.txt
echo "gm0_db $&ac1.worstgm" >> results.txt
echo "peak0_db $&ac1.pk" >> results.txt
echo "pm_src_deg $&ac2.worstpm" >> results.txt
echo "gms_db $&ac2.worstgm" >> results.txt
echo "peaks_db $&ac2.pk" >> results.txt
echo "pm_snk_deg $&ac3.worstpm" >> results.txt
echo "gmk_db $&ac3.worstgm" >> results.txt
echo "peakk_db $&ac3.pk" >> results.txt
let pm_load = min(ac2.worstpm, ac3.worstpm)
let gm_db = min(ac1.worstgm, min(ac2.worstgm, ac3.worstgm))
let peak_db = max(ac1.pk, max(ac2.pk, ac3.pk))
echo "pm_load_deg $&pm_load" >> results.txt
echo "gm_db $&gm_db" >> results.txt
echo "peak_db $&peak_db" >> results.txt
.include meta.ctl
.endc
.end
