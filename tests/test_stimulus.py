import pytest

from cleandot import CLOCK_S, stimulus


def level(changes, time):
    state = 0
    for at, value in sorted(changes):
        if at <= time:
            state = value
    return state


def sequencer(schedule):
    """Reference model of the shift register and strobe, clocked at every rising edge of the schedule."""
    waves = stimulus.pin_waves(schedule)
    register = [0] * 8
    latched = []
    for edge in range(schedule.stop_edge):
        time = schedule.edge_time(edge)
        word = sum(level(waves[f"DIN{bit}"], time) << bit for bit in range(4))
        if level(waves["STB"], time):
            latched.append((edge, list(register)))
        if level(waves["DEN"], time):
            register = [word] + register[:-1]
    return latched


@pytest.mark.parametrize("schedule", list(stimulus.SCHEDULES.values()))
def test_each_line_is_loaded_and_strobed(schedule):
    latched = sequencer(schedule)
    assert [edge for edge, _ in latched] == [line.strobe_edge for line in schedule.lines]
    assert [codes for _, codes in latched] == [line.codes() for line in schedule.lines]


def test_strobes_wait_for_the_exposure():
    for schedule in stimulus.SCHEDULES.values():
        for previous, line in zip(schedule.lines, schedule.lines[1:]):
            assert line.strobe_edge - previous.strobe_edge >= 17
        assert schedule.stop_time() - schedule.strobe_time(len(schedule.lines) - 1) > 16 * CLOCK_S


def test_typ_has_all_channels_on_for_nine_counts():
    assert min(stimulus.TYP.lines[1].levels) == 9
    assert stimulus.LINE.lines[1].levels[0] == 1


def test_bad_levels_raise():
    with pytest.raises(ValueError):
        stimulus.plan("bad", [[0] * 8])
    with pytest.raises(ValueError):
        stimulus.plan("bad", [[1] * 7])


def test_pulse_drive_is_high_for_each_level():
    text = stimulus.pulse_spice()
    assert "dc {vddl}" in text and text.count("Ron_") == 16
    assert "199.500n 0 200.500n {1*vddl} 299.500n {1*vddl} 300.500n 0" in text


def test_each_copy_has_its_own_pins_and_led_source():
    text = stimulus.pulse_spice()
    assert ".param vled=1.2\nVled_a led_a 0 {vled}\nVled_b led_b 0 {2.9-vled}\n" in text
    for n in range(8):
        assert f"Ron_a{n} on_s ON{n} 50\n" in text and f"Ron_b{n} on_s ONB{n} 50\n" in text
        assert f"Rled_a{n} OUT{n} la{n} 200\nVled_a{n} la{n} led_a 0\n" in text
        assert f"Rled_b{n} OUTB{n} lb{n} 200\nVled_b{n} lb{n} led_b 0\n" in text


@pytest.mark.parametrize("pulses", [[(200e-9, 0)], [(200e-9, 17)], [(200e-9, 16), (600e-9, 1)], [(2.4e-6, 16)]])
def test_pulse_drive_rejects_bad_pulses(pulses):
    with pytest.raises(ValueError):
        stimulus.pulse_spice(pulses)


def test_diode_loads_keep_the_plain_sources_and_add_a_replica_each():
    plain = stimulus.pulse_spice()
    text = stimulus.pulse_spice(diode=True)
    assert text.startswith("* ON drive and LED loads, each behind a diode, of the pulse bench")
    assert plain.split("\n")[1:3] == text.split("\n")[1:3] and ".param vled=1.2\n" in text
    assert ".model led_diode D\n.param irep={range_hi > 0.5 ? 0.0025 : 0.00125}\n" in text
    for side in stimulus.SIDES:
        assert f"Irep_{side} 0 rep_{side} {{irep}}\nDrep_{side} rep_{side} 0 led_diode\nEcat_{side} cat_{side} led_{side} rep_{side} 0 -1\n" in text
    for n in range(8):
        assert f"Cpad_a{n} OUT{n} 0 5p\nDled_a{n} OUT{n} da{n} led_diode\nRled_a{n} da{n} la{n} 200\nVled_a{n} la{n} cat_a 0\n" in text
        assert f"Dled_b{n} OUTB{n} db{n} led_diode\nRled_b{n} db{n} lb{n} 200\nVled_b{n} lb{n} cat_b 0\n" in text
    assert "Dled" not in plain and text.count("Dled_") == 16
