"""Synthetic whole-modulator and s2fb tables built from the loop equations."""

import numpy as np

VDD = 1.2
FULL_SCALE_V = 0.4
VCM = 0.6
STEP_NS = 0.25

# edge times within a clock, close to the circuit's at tt
P2_FALL = 0.5
P2_RISE = 53.0
L2_RISE = 1.5
L2_FALL = 50.0
L1_RISE = 50.5
TRK1_OPEN = 50.1
TRK1_CLOSE = 55.0
L1_FALL = 99.0
T2_CHANGE = 3.0
T1_CHANGE = 51.0
P1_START = 2.0
SETTLED = 63.0


def q9(x):
    thresholds = (2.0 * np.arange(1, 9) - 9) / 8
    return int(np.sum(x > thresholds))


def ideal_loop(u, clocks, start=0, x1=0.0, x2=0.0, x1_error=None):
    """States x1, x2 (clocks + 1 values) and codes T1, T2 of the ideal loop.

    x1_error maps a clock to an error added to that clock's x1 step.
    """
    x1s, x2s, t1s, t2s = [x1], [x2], [], []
    for n in range(start, start + clocks):
        t2 = q9(x2)
        q1 = x1 + 0.25 * (t2 - 4) / 4
        t1 = q9(q1)
        v1 = (t1 - 4) / 4
        step = u - v1 + (x1_error or {}).get(n, 0.0)
        x1, x2 = x1 + step, x2 + 6 * (x1 - v1)
        x1s.append(x1)
        x2s.append(x2)
        t1s.append(t1)
        t2s.append(t2)
    return np.array(x1s), np.array(x2s), np.array(t1s), np.array(t2s)


def pulse_train(time, clocks, rise, fall, vdd=VDD, edge=0.1):
    """A logic signal high from rise to fall (ns within the clock) in each clock."""
    values = np.zeros_like(time)
    for n in clocks:
        up = n * 100 + rise
        down = n * 100 + fall if fall > rise else (n + 1) * 100 + fall
        ramp_up = np.clip((time * 1e9 - up) / edge, 0, 1)
        ramp_down = np.clip((time * 1e9 - down) / edge, 0, 1)
        values += vdd * (ramp_up - ramp_down)
    return values


def held_states(time, first_clock, states, disturbance):
    """A state read at the end of p2: held, disturbed in p1 and moving in p2.

    states[k] is the value at the start of clock first_clock + k. In clock n the loads
    pull the node by disturbance[k] from p1 until p2 closes, and it then settles to
    states[k + 1] by SETTLED ns.
    """
    values = np.full_like(time, states[0])
    t_ns = time * 1e9
    for k in range(len(states) - 1):
        start = (first_clock + k) * 100
        hold = (t_ns >= start + P1_START) & (t_ns < start + P2_RISE)
        values[hold] = states[k] + disturbance[k]
        move = (t_ns >= start + P2_RISE) & (t_ns < start + SETTLED)
        share = (t_ns[move] - start - P2_RISE) / (SETTLED - P2_RISE)
        values[move] = states[k] + disturbance[k] + share * (states[k + 1] - states[k] - disturbance[k])
        after = (t_ns >= start + SETTLED) & (t_ns < start + 100 + P1_START)
        values[after] = states[k + 1]
    last = (first_clock + len(states) - 1) * 100 + P1_START
    values[t_ns >= last] = states[-1]
    return values


def code_bits(time, first_clock, codes, change_ns, prefix, vdd=VDD):
    """Thermometer bits whose code for clock first_clock + k holds from change_ns of that clock."""
    t_ns = time * 1e9
    counts = np.full(time.shape, int(codes[0]))
    for k, code in enumerate(codes):
        counts[t_ns >= (first_clock + k) * 100 + change_ns] = code
    return {f"v({prefix}_{bit})": np.where(counts > bit, vdd, 0.0) for bit in range(8)}


def differential(name, values_fs, scale, common):
    half = 0.5 * values_fs * FULL_SCALE_V / scale
    return {f"{name}p": common + half, f"{name}n": common - half}


def mod_table(u=0.3, first=24, clocks=128, stop_ns=15210.0, x1_error=None, t2_flip=None,
              x1_cm=VCM + 0.007, x2_cm=VCM - 0.003, vcm_ripple=0.002, currents=(-1e-3, -20e-6, 20e-6)):
    """A table as benches/mod_bench.inc writes it, for an ideal loop in the window."""
    time = np.arange(0.0, stop_ns + STEP_NS / 2, STEP_NS) * 1e-9
    x1, x2, t1, t2 = ideal_loop(u, clocks + 1, start=first, x1_error=x1_error)
    t2 = t2.copy()
    for clock in (t2_flip or []):
        t2[clock - first] = 8 - t2[clock - first]
    signs = np.where(np.arange(clocks + 1) % 2 == 0, 1.0, -1.0)
    # x1 pulled 0.2 FS, x2 0.4 FS (loop units) in p1, alternating, so that no other instant reads the state
    x1_wave = held_states(time, first, x1, 0.2 * signs)
    x2_wave = held_states(time, first, x2, 0.4 * signs)
    running = range(2, int(stop_ns // 100) + 1)

    table = {"time": time}
    table.update(code_bits(time, first, t1, T1_CHANGE, "d1"))
    table.update(code_bits(time, first, t2, T2_CHANGE, "d2"))
    table.update({f"v(xdut.{key})": value for key, value in differential("x1", x1_wave, 1.0, x1_cm).items()})
    table.update({f"v(xdut.{key})": value for key, value in differential("x2", x2_wave, 2.0, x2_cm).items()})
    table["v(xdut.vcm)"] = VCM + vcm_ripple * np.sin(np.pi * time / 100e-9) ** 2
    table["v(xdut.p2)"] = VDD - pulse_train(time, running, P2_FALL, P2_RISE)
    table["v(xdut.l1)"] = pulse_train(time, running, L1_RISE, L1_FALL)
    table["v(xdut.l2)"] = pulse_train(time, running, L2_RISE, L2_FALL)
    table["v(vrefp)"] = np.full_like(time, 0.8)
    table["v(vrefn)"] = np.full_like(time, 0.4)
    table["v(vdd)"] = np.full_like(time, VDD)
    table["v(vrp_src)"] = np.full_like(time, 0.8)
    table["v(vrn_src)"] = np.full_like(time, 0.4)
    table["i(vsup)"] = np.full_like(time, currents[0])
    table["i(vrp)"] = np.full_like(time, currents[1])
    table["i(vrn)"] = np.full_like(time, currents[2])
    return table


def write_table(path, table, rows=None):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    if rows is not None:
        data = data[rows]
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value:.15e}" for value in row) + "\n")


def s2fb_table(q1_gain=1.0, x2_gain=1.0, tau_ns=4.0, start_ns=5.0, alpha=0.5, stop_ns=1560.0):
    """A table as benches/s2fb.sp writes it: codes 5, 3, 2, 6 in clocks 12 to 15.

    q1_gain scales the stage-2 part of q1 and x2_gain the x2 steps, against the ideal.
    In each clock q1 leaves vcm when p2 opens and settles from start_ns with tau_ns.
    """
    time = np.arange(0.0, stop_ns + STEP_NS / 2, STEP_NS) * 1e-9
    t_ns = time * 1e9
    first = 12
    t1 = np.array([5, 3, 2, 6])
    x1 = np.array([0.0, -0.25, 0.0, 0.5, 0.5])
    x2 = x2_gain * np.array([0.0, -1.5, -1.5, 1.5, 1.5])
    t2 = np.array([4, 0, 0, 8])
    signs = np.where(np.arange(5) % 2 == 0, 1.0, -1.0)
    x1_wave = held_states(time, first, x1, 0.2 * signs)
    x2_wave = held_states(time, first, x2, 0.4 * signs)
    running = range(2, int(stop_ns // 100) + 1)

    q1 = np.zeros_like(time)
    for k in range(4):
        start = (first + k) * 100
        v2 = q1_gain * (t2[k] - 4) / 4 if k else (t2[k] - 4) / 4
        final = alpha * (x1[k] + 0.25 * v2) * FULL_SCALE_V
        inside = (t_ns >= start + start_ns) & (t_ns < start + P2_RISE)
        q1[inside] = final * (1 - np.exp(-(t_ns[inside] - start - start_ns) / tau_ns))
    table = {"time": time}
    table.update({f"v({key})": value for key, value in differential("q1", q1 / FULL_SCALE_V, 1.0, VCM).items()})
    table.update({f"v({key})": value for key, value in differential("x1", x1_wave, 1.0, VCM).items()})
    table.update({f"v({key})": value for key, value in differential("x2", x2_wave, 2.0, VCM).items()})
    table["v(vrefp)"] = np.full_like(time, 0.8)
    table["v(vrefn)"] = np.full_like(time, 0.4)
    table["v(p2)"] = VDD - pulse_train(time, running, P2_FALL, P2_RISE)
    table["v(l1)"] = pulse_train(time, running, L1_RISE, L1_FALL)
    table["v(l2)"] = pulse_train(time, running, L2_RISE, L2_FALL)
    table["v(trk1)"] = VDD - pulse_train(time, running, TRK1_OPEN, TRK1_CLOSE)
    table["v(vdd)"] = np.full_like(time, VDD)
    table.update(code_bits(time, first - 1, np.concatenate(([4], t1)), T1_CHANGE, "d1"))
    table.update(code_bits(time, first - 1, np.concatenate(([4], t2)), T2_CHANGE, "d2"))
    return table
