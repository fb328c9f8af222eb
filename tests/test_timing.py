from siacell import timing, tran


def test_points_cover_hold_and_setup():
    points = dict(timing.points())
    assert points["hold_0"] == 0.0
    assert points["setup_4"] == tran.PERIOD - 4.0
    assert points["setup_1"] == tran.PERIOD - 1.0


def test_code_changes_at_the_requested_delay():
    periods = timing.periods()
    previous_edges = {round(period.edge - tran.PERIOD, 6) for period in periods}
    for delay in (0.0, 7.0):
        starts = set()
        for points in tran.code_waves(periods, delay):
            for (time, level), (_, following) in zip(points, points[1:]):
                if level != following:
                    starts.add(round(time - delay, 6))
        assert starts and starts <= previous_edges
        assert f"C changes {delay:g} ns after the edge" in timing.deck(delay)


def test_post_without_waveform(tmp_path, capsys):
    assert timing.post(tmp_path) == 2
    assert "cannot read" in capsys.readouterr().err
