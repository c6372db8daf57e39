import pytest

from pickup.sizing import specification
from pickup.sizing.specification import LIMITS, SpecificationError


def test_project_limits():
    limits = specification.read()
    assert limits.lowest_output == pytest.approx(0.92)
    assert limits.highest_output == pytest.approx(1.08)
    assert limits.ripple == pytest.approx(0.02)
    assert limits.load == pytest.approx(5e-6)
    assert limits.inputs == (0.45, 0.6)


# each change touches the first match, which is the output row
@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace('name = "output"\n', 'name = "outputs"\n'), "has no 'output' row"),
    (lambda text: text.replace('unit = "%"', 'unit = "mV"', 1), "the output row must give its max in %"),
    (lambda text: text.replace('"5u"]', '"5uA"]', 1), "'5uA' is not a current"),
    (lambda text: text.replace("[[spec]]", "[[spec]", 1), r"pump\.limits\.toml: "),
])
def test_refuses_garbled_limits(tmp_path, change, reason):
    text = LIMITS.read_text()
    assert change(text) != text
    path = tmp_path / "pump.limits.toml"
    path.write_text(change(text))
    with pytest.raises(SpecificationError, match=reason):
        specification.read(path)


def test_missing_limits(tmp_path):
    with pytest.raises(SpecificationError, match="pump.limits.toml is missing"):
        specification.read(tmp_path / "pump.limits.toml")
