"""Held-output error, offset and gain of the convert bench."""

from model.measure import MeasurementError, fit_held, held_outputs, read_words, read_wrdata, run_dir, run_post

# a warm-up word taken during the preset, then the judged words
WARMUP = 1
JUDGED = 8

# the selector works a word out in the frame after its capture, so its hold edge
# comes more than one frame later, and preset holds never count
FRAME = 16 / 12.288e6


def main():
    folder = run_dir()
    time, (vout, hold, _load) = read_wrdata(folder / "convert_wave.txt", 3)
    words = read_words(folder / "words.log")
    held = held_outputs(time, vout, hold, words, hold.max() / 2, FRAME)
    if len(held) < WARMUP + JUDGED:
        raise MeasurementError(f"{len(held)} held words, {WARMUP + JUDGED} needed")
    codes = [code for code, _ in held[WARMUP:WARMUP + JUDGED]]
    values = [value for _, value in held[WARMUP:WARMUP + JUDGED]]
    previous = [value for _, value in held[WARMUP - 1:WARMUP + JUDGED - 1]]
    result = fit_held(codes, values, previous)
    for code, value, error in zip(codes, values, result["residual_lsb"]):
        print(f"held code {code:4d}  {value:.6f} V  residual {error:+.3f} LSB")
    for name in ("held_error_lsb", "offset_mv", "gain_error_pct", "hold_memory"):
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    run_post(main, "convert_post")
