from timvra import ngspice


def test_a_deck_that_errors_fails(tmp_path):
    (tmp_path / "bad.sp").write_text("bad deck\nr1 a 0 1k\nxnone a b no_such_subcircuit\n.op\n.end\n")
    assert ngspice.run(tmp_path, "bad.sp", "bad.log") is None
    assert (tmp_path / "bad.log").exists()


def test_a_good_deck_gives_its_log(tmp_path):
    (tmp_path / "good.sp").write_text("good deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n")
    log = ngspice.run(tmp_path, "good.sp", "good.log")
    assert log is not None and "va = 1" in log
