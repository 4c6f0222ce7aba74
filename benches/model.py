"""Model against the whole circuit"""

import concurrent.futures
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

# Run the block runs at reltol 1e-4, as every bench but the whole-circuit ones
# At reltol 1e-3 a ring alone at fast ran 0.23 % faster than at 1e-4, with the
# step held to 0.5 ns, while the whole circuit at 1e-3 with its 2 ns step came
# out near a ring alone at 1e-4. Blocks at 1e-3 gave codes 0, 0 and 5 LSB from
# the whole circuit (tt, slow, fast), and at 1e-4 2, 0 and 2 LSB.
RECORD = (0.35e-6, 1.0e-6)
RELTOL = 1e-4

# Run each ring at 4 % either side of its current at the bench's temperature
# The period is not quite a / I + b: at fast the chord through 0.85 and 1.15
# of the 50 C current read the rings 0.06 % faster at their own current than
# the chord through 0.96 and 1.04. The chord's error falls with the square of
# the span, and 17 to 37 C move the PTAT current by 2.5 %.
LEVELS = (0.96, 1.04)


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

        # start the whole circuit, and run the blocks beside it in a folder of their own
        # Each run has its own .spiceinit, and the blocks take about a tenth
        # of the whole circuit's time.
        print(f"model: whole circuit and block runs at {temperature:g} C", file=sys.stderr)
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            whole = pool.submit(power.run_ngspice, folder, power.write_deck(folder, header, netlist))
            blocks = os.path.join(folder, "blocks")
            os.makedirs(blocks, exist_ok=True)
            plan = (temperature, LEVELS)
            trim.run_ngspice(blocks, trim.write_deck(blocks, header, netlist, vdd, temperature, RECORD, RELTOL, plan))
            parameters = trim.parameters(blocks, vdd, temperature, seed, RECORD, plan)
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
            figures = model_figures(model_fit.run_model(binary, folder, quiet, model_conditions(temperature, vdd),
                                                        seed))

            # wait for the whole circuit
            print("model: waiting for the whole circuit", file=sys.stderr)
            whole.result()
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
