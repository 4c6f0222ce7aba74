"""Model against the whole circuit"""

import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402
import power  # noqa: E402
import ringmeter  # noqa: E402
import trim  # noqa: E402
from ringmeter import MeasureError  # noqa: E402

SUPPLY_LOW, SUPPLY_HIGH = model_fit.SUPPLIES[0], model_fit.SUPPLIES[-1]

# Local slope from 10 C either side, as the supply bench takes it
SLOPE_SPAN_C = 10.0

# Run the rings at the whole circuit's reltol, and longer than the trim bench
# At tt the model from block runs at 1e-4 read 1.5 LSB above the whole circuit
# at 1e-3, and from block runs at 1e-3 it read 0.3 LSB above, so the tolerance
# moved the code and the model did not. Three runs a corner afford 1 us records.
RECORD = (0.35e-6, 1.0e-6)
RELTOL = 1e-3


def model_conditions(temperature, vdd):
    return [(temperature, vdd), (temperature, SUPPLY_LOW), (temperature, SUPPLY_HIGH),
            (temperature - SLOPE_SPAN_C, vdd), (temperature + SLOPE_SPAN_C, vdd)]


def model_figures(rows):
    """Code at the corner, and the model's code shift over the supply in C by its local slope."""
    if len(rows) != 5:
        raise MeasureError(f"{len(rows)} model conversions, expected 5")
    ideal = [row[4] for row in rows]
    slope = (ideal[4] - ideal[3]) / (2 * SLOPE_SPAN_C)
    if not slope > 0:
        raise MeasureError(f"the model's local code slope {slope:.4g} LSB/C is not positive")
    return {
        "code_model": rows[0][2],
        "code_model_ideal": ideal[0],
        "t_done_model_us": rows[0][3],
        "model_code_shift_c": abs(ideal[2] - ideal[1]) / slope,
        "model_slope_lsb_per_c": slope,
    }


def main():
    try:
        folder = trim.environment("SIGNOFF_DIR")
        vdd = float(trim.environment("SIGNOFF_VDD"))
        temperature = float(trim.environment("SIGNOFF_TEMP"))
        header = trim.environment("SIGNOFF_HEADER")
        netlist = trim.environment("SIGNOFF_NETLIST")
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)

        # fit the model to this corner's block runs
        print(f"model: block runs at {temperature:g} C", file=sys.stderr)
        trim.run_ngspice(folder, trim.write_deck(folder, header, netlist, vdd, temperature, RECORD, RELTOL))
        parameters = trim.parameters(folder, vdd, temperature, seed, RECORD)
        path = os.path.join(folder, "model.params")
        model_fit.write_parameters(path, parameters, "Dahrin model parameters, written by benches/model.py at "
                                   f"{os.environ.get('SIGNOFF_CORNER', 'a corner')}, {temperature:g} C")

        # run the model without its noise term
        # ngspice's devices are silent in transient, so the whole circuit's code
        # carries no noise either. The noise stays in the trim bench's figure.
        print("model: running the model in Icarus", file=sys.stderr)
        quiet = os.path.join(folder, "model_quiet.params")
        model_fit.write_parameters(quiet, dict(parameters, ref_noise_sigma=0.0, ptat_noise_sigma=0.0),
                                   "Dahrin model parameters without noise, written by benches/model.py")
        binary = model_fit.compile_runner(folder)
        figures = model_figures(model_fit.run_model(binary, folder, quiet, model_conditions(temperature, vdd), seed))

        # run the whole circuit
        print("model: running the whole circuit", file=sys.stderr)
        power.run_ngspice(folder, power.write_deck(folder, header, netlist))
        circuit = ringmeter.top(folder)
    except (MeasureError, model_fit.FitError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures["code_circuit"] = circuit["code"]
    figures["t_done_circuit_us"] = circuit["t_done_us"]
    figures["code_difference_lsb"] = abs(figures["code_model"] - circuit["code"])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_time_s"] = cpu.ru_utime + cpu.ru_stime
    return ringmeter.report("model", figures)


if __name__ == "__main__":
    sys.exit(main())
