import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from sizing import kit  # noqa: E402
from sizing import largesignal as ls  # noqa: E402
from sizing import sizes, study  # noqa: E402

WINDOWS_NS = (ls.WINDOW_NS, 1000.0)


# A short window can hide a line bias that drifts with the divider (about a
# microsecond at ff_hot), so the default window is held to a 1 us one there.
def test_slow_p1db_windows(work):
    design = sizes.read(os.path.join(ROOT, "designs", "spst.sizes"))
    corners = kit.load_corners()
    corner = corners["ff_hot"]
    lowest_vdd = min(each.vdd for each in corners.values())
    _, wells = study.wells_for(int(design["device_fingers"]), lowest_vdd, work)
    results = []
    for window in WINDOWS_NS:
        begun = time.monotonic()
        result = ls.p1db(design, corner, os.path.join(work, f"window_{window:g}"), window_ns=window, wells=wells)
        print(f"window {window:g} ns: P1dB {result.p1db_dbm} dBm, {result.largest_compression_db:.3f} dB at "
              f"{result.largest_dbm:g} dBm, {time.monotonic() - begun:.0f} s")
        for point in result.points:
            print(f"  {point.power_dbm:g} dBm: {point.compression_db:.3f} dB, line {point.line_v:.4f} V, "
                  f"{point.windows} windows")
        results.append(result)
    short, long = results
    for quick, slow in zip(short.points, long.points):
        assert quick.power_dbm == slow.power_dbm
        assert abs(quick.compression_db - slow.compression_db) <= 0.2, (quick, slow)
    assert (short.p1db_dbm is None) == (long.p1db_dbm is None), (short.p1db_dbm, long.p1db_dbm)
    if short.p1db_dbm is not None:
        assert abs(short.p1db_dbm - long.p1db_dbm) <= 0.2, (short.p1db_dbm, long.p1db_dbm)


if __name__ == "__main__":
    import tempfile
    with tempfile.TemporaryDirectory(prefix="gintar_slow_") as folder:
        test_slow_p1db_windows(folder)
    print("pass")
