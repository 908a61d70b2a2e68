import argparse
import sys

from twill import chain, harmonics, model_bench, sweep, waveform
from twill.records import MeasurementError, read_record


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasurementError(message)


def number_list(text):
    try:
        return [float(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of numbers") from None


def gain_window(text):
    fields = text.split(":")
    try:
        start, stop, nominal = (float(field) for field in fields)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not START:STOP:NOMINAL_DB") from None
    return start, stop, nominal


def report(name, value):
    print(f"{name} = {value:.6g}")


# SUBCOMMANDS

def run_thd(arguments):
    record = read_record(arguments.file)
    values = record.difference(arguments.signal, arguments.minus)
    report(arguments.name, harmonics.thd_db(
        record.scale, values, arguments.freq, arguments.periods, arguments.harmonics))


def run_corner(arguments):
    record = read_record(arguments.file)
    level_db = sweep.to_db(record.signal(arguments.signal), arguments.db)
    report(arguments.name, sweep.corner(record.scale, level_db, arguments.ref, arguments.side))


def run_level(arguments):
    record = read_record(arguments.file)
    level_db = sweep.to_db(record.signal(arguments.signal), arguments.db)
    report(arguments.name, sweep.level_at(record.scale, level_db, arguments.at) - arguments.minus_db)


def run_noise(arguments):
    record = read_record(arguments.file)
    total = sweep.integrated_noise(
        record.scale, record.signal(arguments.signal), arguments.start, arguments.to)
    report(arguments.name, total * arguments.scale)


def run_power(arguments):
    record = read_record(arguments.file)
    report(arguments.name, waveform.supply_power(
        record.scale, record.signal(arguments.signal), arguments.vdd,
        arguments.start, arguments.to, arguments.scale))


def run_tone(arguments):
    record = read_record(arguments.file)
    values = record.difference(arguments.signal, arguments.minus)
    amplitude, offset = harmonics.tone(
        record.scale, values, arguments.freq, arguments.start, arguments.to)
    report(arguments.name, amplitude)
    report(f"{arguments.name}_mean", offset)


def run_function(arguments):
    record = read_record(arguments.file)
    inputs = record.difference(arguments.input, arguments.in_minus)
    outputs = record.difference(arguments.out, arguments.out_minus)
    common_mode = record.signal(arguments.out)
    if arguments.out_minus is not None:
        common_mode = (common_mode + record.signal(arguments.out_minus)) / 2
    errors, levels = harmonics.gain_errors(
        record.scale, inputs, outputs, common_mode, arguments.freq, arguments.window)
    report(arguments.name, max(abs(error) for error in errors))
    for level in levels:
        report("vcm_out_v", level)


def run_overshoot(arguments):
    signals, steps, cases = arguments.signal, arguments.steps, arguments.case
    if len(steps) != len(signals):
        raise MeasurementError(f"{len(signals)} signals but {len(steps)} lists of steps")
    if cases and len(cases) != len(signals):
        raise MeasurementError(f"{len(signals)} signals but {len(cases)} case names")
    if arguments.minus is not None and len(signals) > 1:
        raise MeasurementError("--minus takes a single --signal")

    record = read_record(arguments.file)
    worst = [
        waveform.worst_overshoot(record.scale, record.difference(signal, arguments.minus), times)
        for signal, times in zip(signals, steps)]
    for case, value in zip(cases, worst):
        report(case, value)
    report(arguments.name, max(worst))


def run_settle(arguments):
    record = read_record(arguments.file)
    if len(arguments.target) != len(arguments.signal):
        raise MeasurementError(
            f"{len(arguments.signal)} signals but {len(arguments.target)} targets")
    times = [
        waveform.settling_time(record.scale, record.signal(name), arguments.band,
                               arguments.start, target, name)
        for name, target in zip(arguments.signal, arguments.target)]
    report(arguments.name, max(times))


def tracking_error(arguments):
    record = read_record(arguments.file)
    signal = record.difference(arguments.signal, arguments.minus)
    if arguments.ref_file is None:
        return record.scale, signal - record.difference(arguments.ref, arguments.ref_minus)

    other = read_record(arguments.ref_file)
    reference = waveform.resample(
        other.scale, other.difference(arguments.ref, arguments.ref_minus), record.scale)
    return record.scale, signal - reference


def run_wait(arguments):
    time, error = tracking_error(arguments)
    report(arguments.name, waveform.tracking_wait(time, error, arguments.band, arguments.start))


def run_deviation(arguments):
    time, error = tracking_error(arguments)
    report(arguments.name, waveform.worst_deviation(time, error, arguments.start) * arguments.scale)


def run_chain(arguments):
    record = read_record(arguments.file)
    voltage = record.difference("v(outp)", "v(vcm)")
    current = -record.signal("i(vout)")
    ut = chain.thermal_voltage(chain.single_value(record, "v(temp)"))
    figures = chain.chain_figures(voltage, current, arguments.pairs, ut)
    centre = chain.centre_index(voltage)
    least = chain.least_voltages(record, arguments.instance, arguments.pairs, arguments.legs)

    report(f"r_{arguments.name}_mohm", figures["resistance"] / 1e6)
    for name in ("tanh_err_pct", "tanh_odd_err_pct", "odd_compression_pct"):
        report(name, figures[name])
    report("x_margin_mv", least["xsx"] * 1e3)
    report("y_min_mv", least["xsy"] * 1e3)
    report("g_min_mv", least["xsg"] * 1e3)
    for label, volts in least.items():
        report(f"margin_{label}_ut", volts / ut)
    report("sat_margin_ut", min(least.values()) / ut)
    report("leak_pa", abs(record.signal("i(vout)")[centre]) * 1e12)
    supply_current = record.signal("i(vpin)")[centre]
    if supply_current <= 0:
        raise MeasurementError(f"supply current comes out as {supply_current:g} A, not positive")
    report("idd_ua", supply_current * 1e6)


def run_model(arguments):
    for name, value in model_bench.run(*model_bench.environment()):
        report(name, value)


# ARGUMENTS

def build_parser():
    parser = Parser(prog="twill", description="Figures from ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    def command(name, action, help_text):
        sub = commands.add_parser(name, help=help_text)
        sub.add_argument("file")
        sub.add_argument("--name", required=True)
        sub.set_defaults(action=action)
        return sub

    thd = command("thd", run_thd, "THD in dB over the last whole periods")
    thd.add_argument("--signal", required=True)
    thd.add_argument("--minus")
    thd.add_argument("--freq", type=float, required=True)
    thd.add_argument("--periods", type=int, required=True)
    thd.add_argument("--harmonics", type=int, default=9)

    corner = command("corner", run_corner, "-3 dB frequency beside a reference frequency")
    corner.add_argument("--signal", required=True)
    corner.add_argument("--ref", type=float, required=True)
    corner.add_argument("--side", choices=["low", "high"], required=True)
    corner.add_argument("--db", action="store_true")

    level = command("level", run_level, "level in dB at one frequency")
    level.add_argument("--signal", required=True)
    level.add_argument("--at", type=float, required=True)
    level.add_argument("--db", action="store_true")
    level.add_argument("--minus-db", type=float, default=0.0)

    noise = command("noise", run_noise, "integrated noise from a density")
    noise.add_argument("--signal", required=True)
    noise.add_argument("--from", dest="start", type=float, required=True)
    noise.add_argument("--to", type=float, required=True)
    noise.add_argument("--scale", type=float, default=1.0)

    power = command("power", run_power, "mean supply power")
    power.add_argument("--signal", required=True)
    power.add_argument("--vdd", type=float, required=True)
    power.add_argument("--from", dest="start", type=float, required=True)
    power.add_argument("--to", type=float, required=True)
    power.add_argument("--scale", type=float, default=1.0)

    tone = command("tone", run_tone, "amplitude and offset of one tone")
    tone.add_argument("--signal", required=True)
    tone.add_argument("--minus")
    tone.add_argument("--freq", type=float, required=True)
    tone.add_argument("--from", dest="start", type=float, required=True)
    tone.add_argument("--to", type=float, required=True)

    function = command("function", run_function, "gain error in each window")
    function.add_argument("--in", dest="input", required=True)
    function.add_argument("--in-minus")
    function.add_argument("--out", required=True)
    function.add_argument("--out-minus")
    function.add_argument("--freq", type=float, required=True)
    function.add_argument("--window", type=gain_window, action="append", required=True)

    overshoot = command("overshoot", run_overshoot, "worst step overshoot in percent")
    overshoot.add_argument("--signal", action="append", required=True)
    overshoot.add_argument("--minus")
    overshoot.add_argument("--steps", type=number_list, action="append", required=True)
    overshoot.add_argument("--case", action="append", default=[],
                           help="figure name of each signal's own worst, in --signal order")

    settle = command("settle", run_settle, "time to settle within a band")
    settle.add_argument("--signal", action="append", required=True)
    settle.add_argument("--band", type=float, required=True)
    settle.add_argument("--from", dest="start", type=float, required=True)
    settle.add_argument("--target", type=number_list, required=True)

    def tracking(name, action, help_text):
        sub = command(name, action, help_text)
        sub.add_argument("--signal", required=True)
        sub.add_argument("--minus")
        sub.add_argument("--ref", required=True)
        sub.add_argument("--ref-minus")
        sub.add_argument("--ref-file", help="record of the reference, if not the signal's own")
        sub.add_argument("--from", dest="start", type=float, required=True)
        return sub

    wait = tracking("wait", run_wait, "time after which a signal stays within a band of another")
    wait.add_argument("--band", type=float, required=True)

    deviation = tracking("deviation", run_deviation, "worst difference from a reference")
    deviation.add_argument("--scale", type=float, default=1.0)

    chain_command = command("chain", run_chain, "pseudo-resistor chain figures from a DC sweep")
    chain_command.add_argument("--pairs", type=int, required=True)
    chain_command.add_argument("--instance", default="xdut")
    chain_command.add_argument("--legs", choices=["a", "ab", "ac", "abc"], required=True)

    model_command = commands.add_parser(
        "model", help="block runs at the corner under signoff, the model, and its figures")
    model_command.set_defaults(action=run_model)
    return parser


def main(argv=None):
    try:
        arguments = build_parser().parse_args(argv)
        arguments.action(arguments)
    except MeasurementError as error:
        print(f"twill: error: {error}", file=sys.stderr)
        return 1
    return 0
