"""Down/up ratio of the step bench against the offset at SUM in the same run, over the sign-off's samples at tt."""
import argparse
import json
import math
import re
import sys
from pathlib import Path

SAMPLE = re.compile(r"^tt_sample_(\d+)$")
STOPPED = "Timestep too small"


class StudyError(Exception):
    pass


def figure(text, name, path):
    """The value of one `name = value` line of a run log; None if the run printed 0 after it stopped."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise StudyError(f"{path}: {len(found)} lines '{name} = ...', expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise StudyError(f"{path}: '{name} = {found[0]}' is not a number") from None
    if STOPPED in text:
        return None
    return value


def read_samples(spec):
    """{sample: (up_uv, down_uv, offset_mv)} from the step bench's logs, and the samples whose run stopped."""
    step = Path(spec) / "step"
    numbers = sorted(int(m.group(1)) for entry in (step.iterdir() if step.is_dir() else ())
                     if (m := SAMPLE.match(entry.name)))
    if not numbers:
        raise StudyError(f"{step}: no tt_sample_N folders")
    samples, stopped = {}, []
    for number in numbers:
        path = step / f"tt_sample_{number}" / "run.log"
        if not path.is_file():
            raise StudyError(f"{path}: missing")
        text = path.read_text(errors="replace")
        up, ratio, vos = (figure(text, name, path) for name in ("step_cu_uv", "down_up_ratio", "sum_offset_mv"))
        if up is None or ratio is None or vos is None:
            stopped.append(number)
            continue
        samples[number] = (up, ratio * up, vos)
    return samples, stopped


def fit(samples):
    """Slope, its standard error and intercept of e = (down - up) / 2 against the offset, and the residual sigma."""
    if len(samples) < 3:
        raise StudyError(f"{len(samples)} samples with figures, at least 3 needed")
    xs = [vos for _, _, vos in samples.values()]
    ys = [(down - up) / 2 for up, down, _ in samples.values()]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise StudyError("every sample has the same offset")
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    intercept = my - slope * mx
    residuals = [y - intercept - slope * x for x, y in zip(xs, ys)]
    sigma = math.sqrt(sum(r * r for r in residuals) / (n - 2)) if n > 2 else 0.0
    return slope, sigma / math.sqrt(sxx), intercept, sigma


def hand_slope(sizes, corner="tt"):
    """Cu / Cf in uV of e for each mV of offset, because an offset at SUM adds Cu Vos to every packet."""
    given = json.loads(Path(sizes).read_text())
    try:
        return given["cu"]["c_ff"][corner] * 1e-15 / (given["cf"]["c_pf"][corner] * 1e-12) * 1e3
    except KeyError as error:
        raise StudyError(f"{sizes}: no {error} for the unit or feedback capacitor") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spec", default="build/signoff/integrator/spec", help="the sign-off run's spec folder")
    parser.add_argument("--sizes", default="build/sizes.json")
    args = parser.parse_args(argv)
    try:
        samples, stopped = read_samples(args.spec)
        slope, error, intercept, sigma = fit(samples)
        hand = hand_slope(args.sizes)
    except (StudyError, OSError, ValueError) as error:
        print(f"down_up_offset: {error}", file=sys.stderr)
        return 1
    ratios = [down / up for up, down, _ in samples.values()]
    print(f"samples with figures: {len(samples)}; stopped, left out: {', '.join(map(str, stopped)) or 'none'}")
    print(f"down/up ratio from {min(ratios):.4f} to {max(ratios):.4f}")
    print(f"e = (down - up) / 2 against offset: slope {slope:+.3f} +- {error:.3f} uV/mV, "
          f"intercept {intercept:+.3f} uV, residual sigma {sigma:.3f} uV")
    print(f"hand slope Cu / Cf: {hand:.3f} uV/mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
