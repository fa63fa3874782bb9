from spice import bench, cpu_seconds, environment
from oscillator import frequencies

from measure.tuning import overlaps_pct, zero_intercept

BOTTOM = 0.25
TOP = 0.45


def main():
    env = environment()
    points = [(band, vc) for band in range(8) for vc in (BOTTOM, TOP)]
    values = frequencies(env, points, "vco")
    bottom = [values[2 * band] for band in range(8)]
    top = [values[2 * band + 1] for band in range(8)]

    for band in range(8):
        print(f"f_band{band}_bottom_ghz = {bottom[band] / 1e9:.4f}")
        print(f"f_band{band}_top_ghz = {top[band] / 1e9:.4f}")
        if top[band] > bottom[band]:
            print(f"v0_band{band}_v = {zero_intercept(BOTTOM, bottom[band], TOP, top[band]):.4f}")
    print(f"f_bottom_ghz = {min(bottom) / 1e9:.4f}")
    print(f"f_top_ghz = {max(top) / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps_pct(bottom, top)):.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    bench(main, "vco")
