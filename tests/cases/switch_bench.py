"""Switch bench runs outside the sign-off"""

from cases.bench_runs import run_bench


def run_switch_bench(folder, vdd, extra, sweep=None):
    """Run the tgate bench with the given lines added and return its figures"""
    replace = {"dc vlevel 0.3 1.5 0.01": sweep} if sweep else None
    found, output = run_bench(folder, "tgate", vdd, extra, replace)
    assert "ron_max_ohm" in found, output
    return found
