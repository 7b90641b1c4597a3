"""Sweeps the behavioural loop over the input range and prints the state bounds, stop figures and chop timing."""
import numpy as np

from bridgekey.loop import Chop, Loop, decide, double_sum_error, states

UFS = 4e-3
GM_SIGMA = 0.47e-3   # the Gm's offset sigma at typical, from the mismatch record

TIMINGS = {
    "once a period at the rise, release at the fall": Chop(toggles=(0.5,), release=0.0),
    "the same, release 1.5 ns late": Chop(toggles=(0.5,), release=0.03),
    "the same, toggle 1.5 ns late": Chop(toggles=(0.53,), release=0.0),
    "once a period at the rise, release at the rise": Chop(toggles=(0.5,), release=0.5),
    "once a period at the fall, release at the fall": Chop(toggles=(0.0,), release=0.0),
    "once a period at the fall, release at the rise": Chop(toggles=(0.0,), release=0.5),
    "both edges, release at the rise": Chop(toggles=(0.0, 0.5), release=0.5),
    "both edges at 52% duty, release at the fall": Chop(toggles=(0.0, 0.52), release=0.0),
}


def sweep(loop, inputs):
    bound = max(double_sum_error(u, loop) for u in inputs)
    x1 = max(np.abs(states(u, loop)[0]).max() for u in inputs)
    x2 = max(np.abs(states(u, loop)[1]).max() for u in inputs)
    return bound, x1, x2


def threshold(offset, chop, loop=Loop(), span=0.6):
    """Input, in units of u_fs, at which the decided bit turns from 0 to 1."""
    low, high = -span, span
    for _ in range(40):
        middle = (low + high) / 2
        if decide(states(middle, loop, offset=offset, chop=chop)[2], loop)[0]:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def chop_timing():
    loop = Loop()
    print()
    print("Chop timing: threshold shift in uV for Gm offsets of 0, +-1 and +-3 sigma (sigma 0.47 mV), periods of")
    print("+-0.5 mV and +-2 mV cells at +3 sigma, and the largest X1 and X2 at the samples at +3 sigma")
    for name, chop in TIMINGS.items():
        shifts = [threshold(sign * sigmas * GM_SIGMA / UFS, chop) * UFS * 1e6
                  for sigmas in (0, 1, 3) for sign in ((1,) if sigmas == 0 else (1, -1))]
        offset = 3 * GM_SIGMA / UFS
        periods = [decide(states(mv / 4, loop, offset=offset, chop=chop)[2], loop)[1] for mv in (0.5, -0.5, 2, -2)]
        x1 = max(np.abs(states(u, loop, offset=offset, chop=chop)[0]).max() for u in np.linspace(-0.9, 0.9, 37))
        x2 = max(np.abs(states(u, loop, offset=offset, chop=chop)[1]).max() for u in np.linspace(-0.9, 0.9, 37))
        print(f"{name}: shift " + " ".join(f"{shift:+.1f}" for shift in shifts)
              + f", periods {periods}, X1 {x1 * 1e3:.0f} mV, X2 {x2 * 1e3:.0f} mV")


def main():
    inputs = np.linspace(-0.9, 0.9, 361)
    print("k     Vq      B     X1max  X2max")
    for k in (0.5, 1.0, 1.5):
        for vq in (0.0125, 0.025, 0.05):
            bound, x1, x2 = sweep(Loop(k=k, vq=vq), inputs)
            print(f"{k:<5} {vq:<7} {bound:5.2f} {x1:6.3f} {x2:6.3f}")
    loop = Loop()
    wrong = [u for u in np.linspace(-1.5, 1.5, 601) if abs(u) > 0.02 for start in (-0.03, 0.0, 0.03)
             if decide(states(u, loop, x1_start=start)[2], loop)[0] != (u > 0)]
    print(f"T = {loop.threshold}, S = {loop.run}: {len(wrong)} wrong decisions for 0.02 < |u| < 1.5 with X1 starting at 0 or +-30 mV")
    for millivolts in (0.5, 1.0, 2.0, 3.4, 3.8, 4.2):
        u = millivolts / 4.0
        print(f"dV {millivolts} mV (u = {u:.3f}): decides in {decide(states(u, loop)[2], loop)[1]} periods")
    chop_timing()


if __name__ == "__main__":
    main()
