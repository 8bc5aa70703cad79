from sizing import largesignal, study


def stress(corner, largest, margin=0.5, forward=-0.3):
    return largesignal.Stress(corner, "pass", 12.0, {}, largest, "M1 vds", 1.0, lowest_drain_v=0.0,
                              off_vgd_v=0.0, off_vgs_v=0.0, threshold_v=0.6, conduction_margin_v=margin,
                              forward_v=forward)


def scan(rows, passing):
    return largesignal.DividerScan(800.0, 100.0, rows, {ratio: [] for ratio in rows}, passing,
                                   min(passing) if passing else None, max(passing) if passing else None,
                                   True, 0.0)


def ratio_rows(largest, margin, forward):
    return {"ff_cold": stress("ff_cold", largest), "ss_cold": stress("ss_cold", 2.0),
            "ff_hot": stress("ff_hot", 2.0, margin, forward)}


def test_least_margin_of_a_ratio(work):
    # rating 3.3 V less 3.1 V, conduction 0.15 V, 0.3 V less 0.2 V of forward bias
    assert abs(study.margins(ratio_rows(3.1, 0.15, 0.2)) - 0.1) < 1e-12
    assert abs(study.margins(ratio_rows(3.25, 0.4, -0.2)) - 0.05) < 1e-12
    assert study.margins(ratio_rows(3.4, 0.4, -0.2)) < 0


def test_ratio_with_the_largest_least_margin_in_either_order(work):
    rows = {0.40: ratio_rows(2.7, 0.17, 0.10), 0.45: ratio_rows(2.9, 0.21, 0.06),
            0.50: ratio_rows(3.09, 0.30, -0.03)}
    for order in (list(rows), list(rows)[::-1]):
        ordered = {ratio: rows[ratio] for ratio in order}
        assert study.choose_ratio(scan(ordered, order)) == (0.45, True)


def test_no_passing_ratio_is_said_so(work):
    rows = {0.55: ratio_rows(3.45, 0.5, -0.5), 0.60: ratio_rows(3.6, 0.5, -0.6)}
    assert study.choose_ratio(scan(rows, [])) == (0.55, False)
