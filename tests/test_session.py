# ==============================================================================
# test_session.py : the ngspice pipe session
# ==============================================================================

import stat

import pytest

from emtal.session import Session, SessionError, printed


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

def test_printed_values():
    lines = ["ngspice 12 -> print m3q", "m3q = -1.2345678900e-13", "m3d                 =  9.059886e-11 targ=  1.1e-09",
             "npts = 3.0e+02", "Warning: something = odd"]
    assert printed(lines) == {"m3q": -1.23456789e-13, "m3d": 9.059886e-11, "npts": 300.0}


@pytest.mark.parametrize("line", ["m3q = nan", "m3q = ", "m3q = -", "= 1.0"])
def test_garbled_value_is_not_read(line):
    assert printed([line]) == {}


# ------------------------------------------------------------------------------
# A real ngspice process
# ------------------------------------------------------------------------------

def test_commands_and_values(tmp_path):
    with Session(tmp_path) as session:
        found = printed(session.run(["let emtal_x = 3 * 7", "print emtal_x"]))
        assert found == {"emtal_x": 21.0}
        # the session keeps its state from one block to the next
        assert printed(session.run(["let emtal_y = emtal_x / 3", "print emtal_y"]))["emtal_y"] == 7.0
    assert (tmp_path / "ngspice.log").read_text()


def test_error_line_voids_the_session(tmp_path):
    with Session(tmp_path) as session:
        with pytest.raises(SessionError, match="ngspice reported"):
            session.run(["source nokit_missing_deck.sp"])


def test_command_with_a_line_break_is_refused(tmp_path):
    with Session(tmp_path) as session:
        with pytest.raises(SessionError, match="line break"):
            session.run(["let emtal_x = 5", "print 1\nprint 2"])
        # nothing of the refused block reached ngspice
        assert "emtal_x" not in printed(session.run(["print emtal_x"]))


def test_missing_program(tmp_path):
    with pytest.raises(SessionError, match="not on PATH"):
        Session(tmp_path, program="nokit-ngspice")


def test_process_that_dies(tmp_path):
    fake = tmp_path / "fake-ngspice"
    fake.write_text("#!/bin/sh\nread line\nexit 3\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    session = Session(tmp_path, program=str(fake))
    with pytest.raises(SessionError, match="ended"):
        session.run(["print 1"])
    session.close()


def test_seconds_by_kind(tmp_path):
    with Session(tmp_path) as session:
        session.run(["let emtal_x = 1"], "simulation")
        session.run(["let emtal_x = 2"], "measurement")
        assert set(session.seconds) == {"simulation", "measurement"}
