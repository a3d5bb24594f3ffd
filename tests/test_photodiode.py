import pytest
from scipy.integrate import quad

from dampix import photodiode

DIODES = """.MODEL darea D (tnom=27 is=2.315E-019 n=1.009 cj0=9.371E-016 m=0.3036 vj=0.696 fc=0.5 bv=11.64)
.MODEL dperim D (tnom=27 is=3.851E-021 n=1.022 cj=1.821E-017 m=0.01923 vj=0.598 tt=7.009E-007)
.MODEL dcorner D (tnom=27 is=6.502E-021 n=1 cj=0 m =0.5 vj=0.7)
.subckt dantenna 1 2
.params l=780n   w=780n   DEV_A=(l*w)/1p  DEV_P=(l+w)/0.5u  DEV_C=4
D1 1 2 darea area=DEV_A
D2 1 2 dperim area=DEV_P
D3 1 2 dcorner area=DEV_C
.ends dantenna
"""


def fake_kit(root, text=DIODES):
    folder = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / photodiode.MODEL_FILE).write_text(text)
    return root


def by_hand(w, l, high_v, low_v):
    """Charge in fC, integrating each junction's capacitance over the reverse voltage."""
    parts = {"darea": (9.371e-16, 0.696, 0.3036, w * l), "dperim": (1.821e-17, 0.598, 0.01923, (w + l) / 0.5)}
    total = 0.0
    for cj0, vj, m, scale in parts.values():
        total += scale * quad(lambda v: cj0 * (1 + v / vj) ** -m, low_v, high_v)[0]
    return total * 1e15


def test_installed_kit_constants():
    found = photodiode.kit_constants()
    assert found["darea"] == pytest.approx({"cj0": 9.371e-16, "vj": 0.696, "m": 0.3036})
    assert found["dperim"] == pytest.approx({"cj0": 1.821e-17, "vj": 0.598, "m": 0.01923})


def test_charge_of_the_pixel_photodiode_against_an_integral():
    constants = photodiode.kit_constants()
    assert photodiode.charge(8.0, 8.0, 3.3, 2.1, constants) == pytest.approx(by_hand(8.0, 8.0, 3.3, 2.1), rel=1e-6)
    # about 36 fF at 3.3 V, so a 1.2 V drop takes a little over 40 fC
    assert 40 < photodiode.charge(8.0, 8.0, 3.3, 2.1, constants) < 50


def test_capacitance_by_hand():
    constants = photodiode.kit_constants()
    area = 64 * 9.371e-16 * (1 + 3.3 / 0.696) ** -0.3036
    edge = 32 * 1.821e-17 * (1 + 3.3 / 0.598) ** -0.01923
    assert photodiode.capacitance(8.0, 8.0, 3.3, constants) == pytest.approx((area + edge) * 1e15, rel=1e-9)


def test_fake_kit_reads_both_models(tmp_path):
    found = photodiode.kit_constants(fake_kit(tmp_path))
    assert found["darea"]["m"] == pytest.approx(0.3036)
    assert found["dperim"]["cj0"] == pytest.approx(1.821e-17)


@pytest.mark.parametrize("text, message", [
    (DIODES.replace(".MODEL dperim", ".MODEL dother"), "no diode model dperim"),
    (DIODES.replace("cj0=9.371E-016 ", ""), "darea has no cj0"),
    (DIODES.replace("vj=0.696", "vj=x"), "darea has no vj"),
    (DIODES.replace("m=0.3036", "m=1.5"), "m between 0 and 1"),
    (DIODES.replace(".subckt dantenna", ".subckt dother"), "no subcircuit dantenna"),
])
def test_garbled_kit_fails(tmp_path, text, message):
    with pytest.raises(photodiode.PhotodiodeError, match=message):
        photodiode.kit_constants(fake_kit(tmp_path, text))


def test_missing_kit_fails(tmp_path):
    with pytest.raises(photodiode.PhotodiodeError, match="missing"):
        photodiode.kit_constants(fake_kit(tmp_path, None))


@pytest.mark.parametrize("high, low", [(2.0, 2.1), (3.3, -0.01)])
def test_voltages_out_of_order_fail(high, low):
    with pytest.raises(photodiode.PhotodiodeError, match="reverse voltages"):
        photodiode.charge(8.0, 8.0, high, low, photodiode.kit_constants())


@pytest.mark.parametrize("w", [0.0, -1.0, "8", float("nan")])
def test_garbled_sides_fail(w):
    with pytest.raises(photodiode.PhotodiodeError):
        photodiode.charge(w, 8.0, 3.3, 2.1, photodiode.kit_constants())
