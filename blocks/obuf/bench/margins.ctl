* margins.ctl: every crossing of a loop gain, included by loop.spice inside
* .control once per load current (runbench copies it beside the deck). Reads
* the complex vector t (the loop gain over the current plot's frequency) and
* leaves:
*   m_pm    the worst phase margin over every 0 dB crossing (falling and
*           rising): a resonance that lifts the gain back over 0 dB adds
*           crossings, and the worst one decides stability, not the first
*   m_nx    the number of 0 dB crossings; each one is also written to
*           results.txt as "xing_<tag><n> <MHz> <phase margin>", the tag from
*           the variable mtag the including deck sets (0: no load, s: sourcing,
*           k: sinking 1 mA)
*   m_gm    the gain margin: the least of -|t| (dB) over every crossing of
*           the phase through an odd multiple of -180 deg and over every point
*           where |t| is back above 0 dB after the first falling crossing (a
*           resonance that lifts the loop gain over 0 dB past the crossover has
*           no margin, whatever its phase: an unstable gate loop inside the
*           main loop shows as such a bump with its phase passing 0, not -180,
*           deg); where neither occurs in the sweep, -|t| at the sweep's top
*           (the margin is at least that)
*   m_peak  the closed-loop peaking, max |t/(1+t)| over its value at the
*           sweep's start (dB)
*   m_f20   the highest frequency where |t| is above -20 dB (Hz): the fastest
*           dynamics a transient of the loop must resolve
* Crossings are interpolated linearly between the sweep's points.
let m_db = db(t)
let m_ph = 180/pi*cph(t)
let m_f = real(frequency)
let m_n = length(m_db)
let m_pm = 1000
let m_gm = 1000
let m_nx = 0
let m_f20 = 0
let m_fell = 0
let m_i = 1
while m_i < m_n
  let m_d0 = m_db[m_i-1]
  let m_d1 = m_db[m_i]
  let m_p0 = m_ph[m_i-1]
  let m_p1 = m_ph[m_i]
  * f20: the last point above -20 dB, or where the gain falls through it
  if m_d1 > -20
    let m_f20 = m_f[m_i]
  else
    if m_d0 > -20
      let m_f20 = m_f[m_i-1] + (m_d0 + 20)/(m_d0 - m_d1)*(m_f[m_i] - m_f[m_i-1])
    end
  end
  let m_c = (m_d0 gt 0) - (m_d1 gt 0)
  if m_c ne 0
    let m_x = m_d0/(m_d0 - m_d1)
    let m_p = m_p0 + m_x*(m_p1 - m_p0)
    let m_q = m_p + 180 - 360*floor((m_p + 180)/360 + 0.5)
    let m_pm = min(m_pm, m_q)
    let m_nx = m_nx + 1
    let m_xf = (m_f[m_i-1] + m_x*(m_f[m_i] - m_f[m_i-1]))/1e6
    echo "xing_$mtag$&m_nx $&m_xf $&m_q" >> results.txt
    if m_c > 0
      let m_fell = 1
    end
  end
  if m_fell > 0
    if m_d1 > 0
      let m_gm = min(m_gm, -m_d1)
    end
  end
  let m_k0 = floor((m_p0 + 180)/360)
  let m_k1 = floor((m_p1 + 180)/360)
  if m_k0 ne m_k1
    let m_lv = 360*max(m_k0, m_k1) - 180
    let m_x = (m_p0 - m_lv)/(m_p0 - m_p1)
    let m_gm = min(m_gm, -(m_d0 + m_x*(m_d1 - m_d0)))
  end
  let m_i = m_i + 1
end
if m_gm > 999
  let m_gm = -m_db[m_n-1]
end
let m_cl = db(t/(1 + t))
let m_peak = vecmax(m_cl) - m_cl[0]
