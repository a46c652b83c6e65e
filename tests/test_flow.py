import pytest

from hemistep.flow import FlowError, corner_figures, figures, load_figures, route_violations

LOG = """[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 2.
"""
REPORT = """violation type: Short
    srcs: net12 net40
    bbox = ( 10.1, 2.2 ) - ( 10.3, 2.4 ) on Layer Metal2
violation type: Metal Spacing
    srcs: net7 PIN/VDD
    bbox = ( 4.0, 1.0 ) - ( 4.2, 1.1 ) on Layer Metal1
"""
ANNOTATED = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"


def timing(setup, hold, code=1.30, raw=1.10, done=0.85, raw_valid=0.70):
    values = dict(setup_slack_s=setup, hold_slack_s=hold, code_latest_s=code, raw_latest_s=raw,
                  done_rise_earliest_s=done, raw_valid_rise_earliest_s=raw_valid)
    return ANNOTATED + "".join(f"flow: {name} {value * 1e-9:.6e}\n" for name, value in values.items())


LOAD = ANNOTATED + """Net in[0]
 Pin capacitance: 10.7182-13.2844
 Wire capacitance: 4.4496-4.4496
 Total capacitance: 15.1678-17.7339
 Number of drivers: 1
"""


def test_router_report_and_log_agree():
    assert route_violations(REPORT, LOG) == 2
    assert route_violations("", LOG.replace("= 2.", "= 0.")) == 0
    with pytest.raises(FlowError):
        route_violations("", LOG)
    with pytest.raises(FlowError):
        route_violations(REPORT, "")
    with pytest.raises(FlowError):
        route_violations(REPORT + "something else\n", LOG)


@pytest.mark.parametrize("slow, fast", [((0.78, 0.23), (1.60, 0.07)), ((1.60, 0.07), (0.78, 0.23))])
def test_worst_of_two_corners_in_both_orders(slow, fast):
    found = dict(figures("", "[INFO DRT-0199]   Number of violations = 0.\n",
                         {"slow": timing(*slow), "fast": timing(*fast)}, LOAD))
    assert found["route_violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(0.78)
    assert found["hold_slack_ns"] == pytest.approx(0.07)
    assert found["setup_slack_slow_ns"] == pytest.approx(slow[0])
    assert found["hold_slack_fast_ns"] == pytest.approx(fast[1])


def test_settling_is_the_latest_data_after_the_earliest_flag():
    found = dict(figures("", "[INFO DRT-0199]   Number of violations = 0.\n",
                         {"slow": timing(0.5, 0.1, code=1.30, done=0.85, raw=1.10, raw_valid=1.25),
                          "fast": timing(0.5, 0.1)}, LOAD))
    assert found["code_settles_after_done_slow_ns"] == pytest.approx(0.45)
    assert found["raw_settles_after_raw_valid_slow_ns"] == pytest.approx(-0.15)


def test_ckg_load_takes_the_larger_of_rise_and_fall():
    assert load_figures(LOAD) == pytest.approx({"pin": 13.2844, "wire": 4.4496, "total": 17.7339})
    single = LOAD.replace("10.7182-13.2844", "13.2844").replace("4.4496-4.4496", "4.4496")
    assert load_figures(single.replace("15.1678-17.7339", "17.7339"))["total"] == pytest.approx(17.7339)


@pytest.mark.parametrize("old, new", [
    (" Wire capacitance: 4.4496-4.4496\n", ""),
    ("Total capacitance: 15.1678-17.7339", "Total capacitance: 35.4678"),
    ("Found 0 unannotated", "Found 2 unannotated"),
    ("Net in[0]", "Net in[1]"),
])
def test_missing_or_garbled_load_fails(old, new):
    with pytest.raises(FlowError):
        load_figures(LOAD.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("flow: hold_slack_s", "flow: hold_slak_s"),
    ("flow: setup_slack_s 5", "flow: setup_slack_s x5"),
    ("Found 0 partially", "Found 1 partially"),
    (ANNOTATED, ""),
])
def test_missing_or_garbled_timing_fails(old, new):
    text = timing(0.5, 0.1)
    assert old in text
    with pytest.raises(FlowError):
        corner_figures(text.replace(old, new))
