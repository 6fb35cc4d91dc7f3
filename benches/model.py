from opal import deck, fit, measure, model, ngspice, sweep

MODEL_LEVELS_DBM = list(range(-40, -1, 2))


def model_sweep(env, osdi, values):
    """The model's own 16-code sweep, in the lna bench's harness."""
    circuit = "\n".join([
        "* opal model small-signal sweep",
        fit.model_circuit(env, osdi, values),
        f"Vdd vdd 0 dc {env['vdd']} ac 0",
        "Iref vdd iref 100u",
        "Vs src 0 dc 0 ac 1",
        "Rs src rfin 50",
        f"Cmixp outp 0 {fit.MIXER_F}",
        f"Cmixn outn 0 {fit.MIXER_F}",
    ])
    return sweep.run(dict(env, dir=env["dir"] / "model_ac"), noise=False, circuit=circuit)


def main():
    env = deck.corner()
    osdi, values, table, conditions = fit.fitted_model(env)
    trimmed = measure.lowest_code([row["outn"] for row in table])

    # MODEL
    model_table, _ = model_sweep(env, osdi, values)
    model_code = measure.lowest_code([row["outn"] for row in model_table])
    gains, _ = fit.model_tones(env, osdi, values, model_code, MODEL_LEVELS_DBM, "model_tones")
    (env["dir"] / "compression.txt").write_text(
        "available_dbm gain_db\n" + "".join(f"{level} {gain:.4f}\n" for level, gain in zip(MODEL_LEVELS_DBM, gains)))

    # ROWS
    # The model calibrates itself by its own lowest OUTN, and the transistors are taken at that code.
    error = model_table[model_code]["gain"] - table[model_code]["gain"]
    ngspice.emit("gain_error_db", abs(error))
    ngspice.emit("p1db_dbm", model.p1db(MODEL_LEVELS_DBM, gains))

    # REPORTED
    ngspice.emit("model_minus_core_db", error)
    ngspice.emit("model_code", model_code)
    ngspice.emit("core_code", trimmed)
    ngspice.emit("model_gain_db", model_table[model_code]["gain"])
    ngspice.emit("core_gain_db", table[model_code]["gain"])
    ngspice.emit("model_rej_2g0_db", model_table[model_code]["rej_2g0"])
    ngspice.emit("core_rej_2g0_db", table[model_code]["rej_2g0"])
    ngspice.emit("model_rej_2g8_db", model_table[model_code]["rej_2g8"])
    ngspice.emit("core_rej_2g8_db", table[model_code]["rej_2g8"])
    for key in model.PARAMETERS + ["gm_b", "cnotch_residual", "rnotch_residual"]:
        ngspice.emit(f"fit_{key}", values[key])
    deck.emit_run(conditions)


if __name__ == "__main__":
    deck.run_bench("model", main)
