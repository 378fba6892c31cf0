import math

import pytest

from wesbiq import bench
from wesbiq.measure import Response
from wesbiq.trim import CODES, Search


def search_with_spans(wide, narrow):
    """Fine span 1.20 over the states of wide, 1.16 over those of narrow, against a 1.13 step."""

    def measure(coarse, fine):
        span = 1.20 if coarse in wide else 1.16 if coarse in narrow else 1.18
        return Response(520e3 / span * 1.13 ** -coarse * span ** (fine / (CODES - 1)), 4.0, 0.0)

    return Search(measure)


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


@pytest.mark.parametrize("wide, narrow", [(range(0, 8), range(8, 20)), (range(8, 20), range(0, 8))])
def test_fine_over_step_takes_the_worse_trim_in_both_orders(capsys, wide, narrow):
    bench.run_trim(None, search_with_spans(wide, narrow), ["100k", "300k"])
    figures = printed(capsys)
    assert figures["fine_over_step"] == pytest.approx(math.log(1.16) / math.log(1.13), rel=1e-6)
    assert abs(figures["f0_100k_err_pct"]) < 1.5 and abs(figures["f0_300k_err_pct"]) < 1.5
