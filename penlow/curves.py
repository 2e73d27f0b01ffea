# ----------------------------------------------------------------------------
# curves.py    Datasheet curves: response, codes, noise and steps
# ----------------------------------------------------------------------------

import numpy as np

from . import bench, model, ngspice, records, search, step, trim

CODES = [(first, second) for first in range(8) for second in range(8)]


def response_columns(response):
    return [20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))]


def main():
    environment = ngspice.environment()
    folder = environment["SIGNOFF_DIR"]
    chosen, landings, responses, guess = search.search(environment, extra=CODES)
    code = chosen.code

    # Extracted core and model at the chosen code
    frequency, response = responses[code]
    _, design = model.design(environment)
    model_frequency, model_response = search.ladder(environment, [code], [], name="model", **design)[code]
    if len(model_frequency) != len(frequency) or not np.allclose(model_frequency, frequency, rtol=1e-9):
        raise ngspice.SimulationError("the model's sweep does not match the extracted core's")
    modelled = search.landing(code, model_frequency, model_response)
    records.write_table(f"{folder}/response.txt",
                        ["frequency_hz", "extracted_db", "extracted_deg", "model_db", "model_deg"],
                        np.column_stack([frequency, *response_columns(response),
                                         *response_columns(model_response)]))

    # Every code of both words
    records.write_table(f"{folder}/codes.txt", ["t1", "t2", "f0_hz", "peak_db", "atten_40m_db"],
                        [(*one, landings[one].f0, landings[one].peak_db, landings[one].atten_db) for one in CODES])

    # Noise density and steps at the chosen code, as the trim and step benches run them
    noise = trim.noise_uvrms(environment, code, guess)
    step.transient(environment, code, guess)
    return {
        "code": search.code_number(code),
        "f0_mhz": chosen.f0 / 1e6,
        "peak_db": chosen.peak_db,
        "atten_40m_db": chosen.atten_db,
        "model_f0_mhz": modelled.f0 / 1e6,
        "model_f0_err_pct": model.f0_error_pct(modelled.f0, chosen.f0),
        "f0_code_min_mhz": min(one.f0 for one in landings.values()) / 1e6,
        "f0_code_max_mhz": max(one.f0 for one in landings.values()) / 1e6,
        "noise_uvrms": noise,
    }


if __name__ == "__main__":
    bench.entry("curves", main)
