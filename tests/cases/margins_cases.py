import os

import numpy as np

VDD = 1.8
T = 100e-9
ROOT = os.path.dirname(os.path.abspath(__file__))



def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def search(folder, final, glitch=None):
    # piecewise linear: clock starts high, falls at kT+T/2, rises at (k+1)T, code steps at kT+1ns
    times = set([0.0])
    for k in range(final + 1):
        for t in (k*T + T/2, k*T + T/2 + 0.1e-9, (k+1)*T, (k+1)*T + 0.1e-9, k*T + 1e-9, k*T + 1.1e-9,
                  k*T + T/2 + 3e-9, k*T + T/2 + 3.1e-9, k*T + T/2 + 4e-9, k*T + T/2 + 4.1e-9):
            times.add(t)
    stop = (final + 1)*T - 2.0e-9
    times = sorted(t for t in times if t <= stop) + [stop]
    rows = []
    for t in times:
        phase = t % T
        k = int(t // T)
        clk = VDD if phase < T/2 else 0.0
        if T/2 <= phase < T/2 + 0.1e-9:
            clk = VDD * (1 - (phase - T/2)/0.1e-9)
        if phase < 0.1e-9 and k > 0:
            clk = VDD * phase/0.1e-9
        code = k if phase >= 1.1e-9 or k == 0 else k - 1
        if 1e-9 <= phase < 1.1e-9 and k > 0:
            code = k  # edge point, bits settle within 0.1 ns
        cmp = 0.0
        if k == final and phase >= T/2 + 3.1e-9:
            cmp = VDD
        if glitch is not None and k == glitch and T/2 + 3.1e-9 <= phase < T/2 + 4e-9:
            cmp = VDD
        bits = [VDD * ((code >> b) & 1) for b in range(5, -1, -1)]
        vssm = 0.03 + 0.0062 * code
        rows.append([t, clk, cmp] + bits + [vssm])
    write(os.path.join(folder, "search.txt"),
          ["time", "v(trim_clk)", "v(cmp)", "v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(vssm)"], rows)


def writes(folder, code, mids, peaks, vregs, vref=0.25, per=10e-9, t0=5e-9, width=1.0e-9, slope=0.02, drop=0.004):
    # wwl pulses of 1 ns; the footer lets go 0.35 ns before each and comes back 0.03 ns before
    # the word line falls. The switch end of the rail peaks at peaks[n] just before the word line
    # rises and falls from mid + slope to mid - slope across it, and the row sits drop below the
    # switch. The last point under the high word line has the footer on and a low row, which the
    # rail of the pulse must leave out. VREG holds vregs[n] before write n.
    rows = []
    bits = [VDD * ((code >> b) & 1) for b in range(5, -1, -1)]
    rows.append([0.0, 0.0, VDD, 0.0, 0.0, vregs[0], vref, VDD] + bits)
    for n, (mid, peak, vreg) in enumerate(zip(mids, peaks, vregs)):
        rise = t0 + n*per
        fall = rise + width
        points = ((rise - 2e-9, 0.0, VDD, 0.0, vreg),
                  (rise - 0.35e-9, 0.0, VDD, 0.0, vreg),
                  (rise - 0.25e-9, 0.0, 0.0, 0.1, 0.1),
                  (rise - 0.05e-9, 0.0, 0.0, peak, peak),
                  (rise + 0.05e-9, VDD, 0.0, mid + slope, mid + slope),
                  (fall - 0.05e-9, VDD, 0.0, mid - slope, mid - slope),
                  (fall - 0.03e-9, VDD, VDD, 0.1, 0.1),
                  (fall + 0.05e-9, 0.0, VDD, 0.0, vreg),
                  (rise + 5e-9, 0.0, VDD, 0.0, vreg))
        for t, wwl, railb, vssm, level in points:
            rows.append([t, wwl, railb, vssm, max(0.0, vssm - drop), level, vref, VDD] + bits)
    rows.append([t0 + len(mids)*per + 2e-9, 0.0, VDD, 0.0, 0.0, vregs[-1], vref, VDD] + bits)
    write(os.path.join(folder, "writes.txt"),
          ["time", "v(wwl15)", "v(railb)", "v(vssm)", "v(s7)", "v(vreg)", "v(vref_src)", "v(vdd)",
           "v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"], rows)


def settling(count, start=0.28, first=0.003):
    # pre-write VREG halves its distance to start at every write
    return [start + first * 0.5**n for n in range(count)]


def ramp(folder, flip0, flip1, rail):
    t = np.linspace(0, 200e-9, 451)
    frac = t / 200e-9
    bl = VDD * (1 - frac)
    # cell 0 stored 1, flips to 0 when wbl14 falls below flip0; cell 1 stored 0, flips to 1 below flip1
    q0 = np.where(bl > flip0, VDD - 0.1*frac, 0.05)
    qb0 = np.where(bl > flip0, 0.05, VDD)
    q1 = np.where(bl > flip1, 0.3, VDD)
    qb1 = np.where(bl > flip1, VDD, 0.05)
    rows = np.column_stack([t, bl, q0, qb0, bl, q1, qb1, np.full_like(t, rail)])
    write(os.path.join(folder, "write_margin.txt"),
          ["time", "v(wbl14)", "v(xw14.q)", "v(xw14.qb)", "v(wblb15)", "v(xw15.q)", "v(xw15.qb)", "v(rail)"], rows)


def step(x, trip, width=0.002):
    return np.clip(VDD * (0.5 - (x - trip) / width), 0, VDD)


def holds(folder, trips0, trips1, rail):
    # q forced over the first 80 ns, qb forced from 96 ns; cell 0 is xh12, cell 1 is xh13
    n = 401
    x = np.linspace(0, VDD, n)
    t_q = np.linspace(0, 80e-9, n)
    t_qb = np.linspace(100e-9, 180e-9, n)
    one, zero = np.ones(n), np.zeros(n)
    phase_q = np.column_stack([t_q, one, zero, x, step(x, trips1[0]), x, step(x, trips0[0])])
    phase_qb = np.column_stack([t_qb, zero, one, step(x, trips1[1]), x, step(x, trips0[1]), x])
    rows = np.vstack([phase_q, phase_qb])
    rows = np.column_stack([rows, np.full(len(rows), rail)])
    write(os.path.join(folder, "hold.txt"),
          ["time", "v(forceq)", "v(forceqb)", "v(xh13.q)", "v(xh13.qb)", "v(xh12.q)", "v(xh12.qb)", "v(rail_hold)"], rows)


def case(name, code, mids, peaks, flips, trips0, trips1, glitch=None, slope=0.02, drop=0.004):
    folder = os.path.join(ROOT, name)
    os.makedirs(folder, exist_ok=True)
    search(folder, code, glitch=glitch)
    writes(folder, code, mids, peaks, settling(len(mids)), slope=slope, drop=drop)
    ramp(folder, *flips, min(mids) - slope - drop)
    holds(folder, trips0, trips1, max(peaks))

def garble(name, source):
    folder = os.path.join(ROOT, name)
    os.makedirs(folder, exist_ok=True)
    for file in os.listdir(os.path.join(ROOT, source)):
        with open(os.path.join(ROOT, source, file)) as handle:
            lines = handle.read().splitlines()
        if file == "write_margin.txt":
            fields = lines[200].split()
            fields[3] = "1.2e-0x"
            lines[200] = " ".join(fields)
        with open(os.path.join(folder, file), "w") as handle:
            handle.write("\n".join(lines) + "\n")


# CASES
KNOWN = [0.262, 0.271, 0.25, 0.25, 0.244]
KNOWN_PEAKS = [0.300, 0.318, 0.29, 0.29, 0.29]
SWAPPED = [0.229, 0.262, 0.25, 0.25, 0.244]
SWAPPED_PEAKS = [0.29, 0.29, 0.29, 0.318, 0.300]
case("margins_known", 23, KNOWN, KNOWN_PEAKS, (0.45, 0.38), (0.7, 0.9), (0.8, 1.2), glitch=10)
case("margins_swapped", 23, SWAPPED, SWAPPED_PEAKS, (0.38, 0.45), (0.8, 1.2), (0.7, 0.9), glitch=10)
garble("margins_garbled", "margins_known")
