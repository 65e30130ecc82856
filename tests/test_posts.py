# ============================================================================
# test_posts.py  Bench post scripts on small known inputs
# ============================================================================

import pytest

from chain_post import logged_value


def test_logged_value_read():
    log = "noise\nrfin_off_ohm = 76.0191\nrfin_on_ohm = 37.7183\n"
    assert logged_value(log, "rfin_off_ohm") == pytest.approx(76.0191)
    assert logged_value(log, "rfin_on_ohm") == pytest.approx(37.7183)


@pytest.mark.parametrize("log", ["rfin_on_ohm = 37.7\n",
                                 "rfin_off_ohm = 76\nrfin_off_ohm = 75\n",
                                 "rfin_off_ohm = abc\n"])
def test_logged_value_missing_repeated_or_garbled_fails(log):
    with pytest.raises((SystemExit, ValueError)):
        logged_value(log, "rfin_off_ohm")
