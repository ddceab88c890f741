import os
import sys
import time
from pathlib import Path

from model.figures import capacitance_figures, figures
from model.parameters import ParameterError, described, read_any
from model.spectrum import SpectrumError


def parameter_path():
    if len(sys.argv) > 1:
        return Path(sys.argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ParameterError("SIGNOFF_DIR is not set and no parameter file was named")
    return Path(folder) / "model_params.json"


def main():
    start = time.process_time()
    try:
        path = parameter_path()
        params = read_any(path)
        print(f"model of hulda-dac, parameters from {path} ({params['view']} block decks, "
              f"{params['corner']}, {params['temp_c']:g} C)")
        for line in described(params):
            print(f"parameter {line}")
        if "refused" in params:
            # the SNDR rows then stand unmeasured, which fails them
            print(f"model: {params['refused']}, so only kT/C noise and the NTF peak are given", file=sys.stderr)
            rows = capacitance_figures(params)
        else:
            rows = figures(params)
    except (ParameterError, SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value, note in rows:
        print(f"# {name}: {note}")
    for name, value, _ in rows:
        print(f"{name} = {value:.6g}")
    print(f"model run took {time.process_time() - start:.1f} s of CPU")
    return 0


sys.exit(main())
