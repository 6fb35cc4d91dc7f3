import argparse
import concurrent.futures
import math

from opal import deck, measure, ngspice, sweep

CLOCK_HZ = 20e6
# en rises between a rising and a falling clock edge, so the synchroniser's first sample is no race
EN_S = 0.2125e-6
RESET_RELEASE_S = 0.12e-6
WINDOW_S = (20e-9, 100e-9)  # after done
DONE_LIMIT_S = 2e-6  # the latest legal done after en
TONE_DBM = -20.0  # available at RFIN in the locked rows
COSIM = deck.ROOT / "build" / "cosim" / "opal_cal_cosim.so"


SAVED = ["v(outp)", "v(outn)", "v(rfin)", "v(en_a)", "v(done)", "v(c0)", "v(c1)", "v(c2)", "v(c3)", "v(vdd)",
         "v(xtop.va)", "v(xtop.vb)", "v(cmp)", "v(strb)", "v(sampa)", "v(sampb)", "v(sense)"]


def tone_peak_v(dbm):
    """Open-circuit peak of a 50 ohm source that makes dbm available."""
    watts = 1e-3 * 10 ** (dbm / 10)
    return math.sqrt(8 * 50 * watts)


def transient_deck(env, step_ps, ripple_hz, tone_dbm, en_s=EN_S):
    vdd = env["vdd"]
    period = 1 / CLOCK_HZ
    # The run ends on a half-clock edge, a whole number of steps. An end at 2.3125 us, half a step off the
    # 8 ps grid, stopped ngspice there with a timestep too small at ff_cold.
    half = period / 2
    stop_s = math.ceil((en_s + DONE_LIMIT_S + WINDOW_S[1]) / half - 1e-9) * half
    ripple = f"Vripple vdd_ramp vdd_src sin(0 20m {ripple_hz})" if ripple_hz else "Vripple vdd_ramp vdd_src 0"
    return "\n".join([
        deck.preamble("* opal whole-circuit calibration", env),
        f".model fsm d_cosim simulation=\"{COSIM}\"",
        f".model to_logic adc_bridge(in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=10p fall_delay=10p)",
        f".model to_pins dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",

        "* SUPPLY AND REFERENCE",
        f"Vramp vdd_ramp 0 pwl(0 0 100n {vdd})",
        ripple,
        "Rsupply vdd_src vdd 0.2",
        "Iref vdd iref 100u",

        "* TONE",
        f"Vs src 0 sin(0 {tone_peak_v(tone_dbm)} {deck.TONE_HZ})",
        "Rs src rfin 50",

        "* BENCH LOGIC INPUTS",
        f"Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n {period / 2 - 0.2e-9} {period})",
        "Rclk clk_src clk_a 100",
        "Cclk clk_a 0 5f",
        f"Vrst rst_src 0 pwl(0 0 {RESET_RELEASE_S} 0 {RESET_RELEASE_S + 0.2e-9} {vdd})",
        "Rrst rst_src rst_a 100",
        "Crst rst_a 0 5f",
        f"Ven en_src 0 pwl(0 0 {en_s} 0 {en_s + 0.2e-9} {vdd})",
        "Ren en_src en_a 100",
        "Cen en_a 0 5f",

        "* FSM",
        "Aadc [cmp clk_a rst_a en_a] [cmp_d clk_d rst_d en_d] to_logic",
        "Afsm [cmp_d en_d rst_d clk_d] [sense_d done_d strobe_d sampb_d sampa_d code3_d code2_d code1_d code0_d] fsm",
        "Adac [code0_d code1_d code2_d code3_d sampa_d sampb_d strobe_d done_d sense_d]"
        " [c0 c1 c2 c3 sampa sampb strb done sense] to_pins",
        "Xcmpload cmp 0 0 vdd vdd cmp_unused sky130_fd_sc_hd__buf_4",

        "* CIRCUIT",
        "Cmixp outp 0 300f",
        "Cmixn outn 0 300f",
        "XTOP vdd 0 rfin iref outp outn c0 c1 c2 c3 sampa sampb strb cmp sense opal_top",
        ".save " + " ".join(SAVED),

        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "echo deck_temperature $temp",
        f"tran {step_ps}p {stop_s} 0 {step_ps}p",
        "wrdata calibration.txt " + " ".join(SAVED),
        ".endc",
        ".end",
    ])


def run_transient(env, step_ps, ripple_hz, tone_dbm, name, en_s=EN_S):
    work = env["dir"] / name
    work.mkdir(parents=True, exist_ok=True)
    output = ngspice.run(transient_deck(env, step_ps, ripple_hz, tone_dbm, en_s), work, "calibration")
    waves = ngspice.read_wrdata(work / "calibration.txt", SAVED, False)
    return output, waves, work


def judge(env, waves):
    """Code, time from en to done, and the tone gain after done."""
    vdd = env["vdd"]
    t = waves["scale"]
    en_at = measure.rise_time(t, waves["v(en_a)"], vdd / 2)
    done_at = measure.rise_time(t, waves["v(done)"], vdd / 2, after=en_at)
    start, stop = done_at + WINDOW_S[0], done_at + WINDOW_S[1]
    if stop > t[-1]:
        raise deck.BenchError(f"done at {done_at * 1e6:.3f} us leaves no gain window before the end of the run")
    settled = waves["v(vdd)"][-1]
    if abs(settled - vdd) > 0.02 * vdd:
        raise deck.BenchError(f"supply settled at {settled:.3f} V, corner is {vdd} V")
    last = [waves[f"v(c{bit})"][-1] for bit in range(4)]
    code = measure.bits_to_code(last, vdd / 2)
    gain = measure.tone_gain_db(t, waves["v(outp)"] - waves["v(outn)"], waves["v(rfin)"], deck.TONE_HZ, start, stop)

    # DECISIONS
    signals = {"va": "v(xtop.va)", "vb": "v(xtop.vb)", "cmp": "v(cmp)", "strobe": "v(strb)",
               "samp_a": "v(sampa)", "samp_b": "v(sampb)"}
    signals.update({f"code{bit}": f"v(c{bit})" for bit in range(4)})
    found = measure.decisions(t, {name: waves[saved] for name, saved in signals.items()}, vdd / 2)
    return {"code": code, "time_us": (done_at - en_at) * 1e6, "gain_db": gain, "decisions": found,
            "margin_mv": 1e3 * measure.decision_margin(found, code),
            "wrong": len(measure.wrong_decisions(found))}


def write_decisions(path, found):
    lines = ["time_ns code new_on difference_mv new_lower"]
    for item in found:
        lines.append(f"{item['time'] * 1e9:.2f} {item['code']} {'A' if item['new_on_a'] else 'B'} "
                     f"{item['difference'] * 1e3:+.3f} {int(item['new_lower'])}")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ripple-mhz", type=float, action="append", default=[])
    parser.add_argument("--step-ps", type=float, default=8.0)
    parser.add_argument("--tone-dbm", type=float, default=TONE_DBM)
    parser.add_argument("--en-ns", type=float, default=EN_S * 1e9)
    args = parser.parse_args()
    env = deck.corner()
    if not COSIM.is_file():
        raise deck.BenchError(f"{COSIM} is missing, run make cosim")

    # REFERENCE CODE
    table, conditions = sweep.run(env, noise=False)
    reference = measure.highest_code([row["gain"] for row in table])

    # TRANSIENTS
    ripples = [mhz * 1e6 for mhz in args.ripple_mhz] or [0.0]
    # one ngspice process and folder for each ripple run
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(ripples)) as pool:
        jobs = [pool.submit(run_transient, env, args.step_ps, ripple, args.tone_dbm, f"ripple_{ripple / 1e6:g}",
                            args.en_ns * 1e-9)
                for ripple in ripples]
        results = [job.result() for job in jobs]

    verdicts = []
    for ripple, (output, waves, work) in zip(ripples, results):
        deck.check_temperature(output, env)
        verdict = judge(env, waves)
        verdict["error"] = abs(verdict["code"] - reference)
        verdicts.append(verdict)
        write_decisions(work / "decisions.txt", verdict["decisions"])
        tag = f"{ripple / 1e6:g}mhz"
        ngspice.emit(f"code_{tag}", verdict["code"])
        ngspice.emit(f"time_us_{tag}", verdict["time_us"])
        ngspice.emit(f"gain_db_{tag}", verdict["gain_db"])
        ngspice.emit(f"margin_mv_{tag}", verdict["margin_mv"])
        ngspice.emit(f"wrong_decisions_{tag}", verdict["wrong"])

    # ROWS
    ngspice.emit("code_error_lsb", max(verdict["error"] for verdict in verdicts))
    ngspice.emit("time_us", max(verdict["time_us"] for verdict in verdicts))
    ngspice.emit("gain_db", min(verdict["gain_db"] for verdict in verdicts))
    ngspice.emit("margin_mv", min(verdict["margin_mv"] for verdict in verdicts))
    ngspice.emit("tone_dbm", args.tone_dbm)
    ngspice.emit("en_ns", args.en_ns)
    ngspice.emit("reference_code", reference)
    ngspice.emit("reference_gain_db", table[reference]["gain"])
    deck.emit_run(conditions)


if __name__ == "__main__":
    deck.run_bench("cal", main)
