"""Sweeps the behavioural loop over the input range and prints the state bounds and stop figures."""
import numpy as np

from bridgekey.loop import Loop, decide, double_sum_error, states


def sweep(loop, inputs):
    bound = max(double_sum_error(u, loop) for u in inputs)
    x1 = max(np.abs(states(u, loop)[0]).max() for u in inputs)
    x2 = max(np.abs(states(u, loop)[1]).max() for u in inputs)
    return bound, x1, x2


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


if __name__ == "__main__":
    main()
