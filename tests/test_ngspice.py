import shutil

import pytest

from spawn_kick import ngspice

DIVIDER = """divider
v1 a 0 2
r1 a b 1k
r2 b 0 {bottom}
.control
op
let v_mid = v(b)
print v_mid
{extra}
.endc
.end
"""


def divider(name="divider", bottom="1k", extra="", figures=("v_mid",)):
    return ngspice.Deck(name, DIVIDER.format(bottom=bottom, extra=extra), figures)


@pytest.fixture(autouse=True)
def needs_ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_divider_figures_come_back_in_deck_order(tmp_path):
    decks = [divider(f"divider{index}", bottom=f"{index}k") for index in range(1, 5)]
    batch = ngspice.run(decks, tmp_path, jobs=2)
    assert [figures["v_mid"] for figures in batch.figures] == pytest.approx([2 * k / (k + 1) for k in range(1, 5)])
    assert batch.workers == 2 and batch.cpu_s > 0


def test_each_worker_has_its_own_folder_with_one_thread(tmp_path):
    ngspice.run([divider(f"divider{index}") for index in range(3)], tmp_path, jobs=2)
    workers = sorted(path.name for path in tmp_path.iterdir())
    assert workers == ["worker0", "worker1"]
    for worker in workers:
        settings = (tmp_path / worker / ".spiceinit").read_text().splitlines()
        assert "set ngbehavior=hsa" in settings and "set num_threads=1" in settings


def test_non_zero_exit_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match=r"quitter .*ngspice exited with 3"):
        ngspice.run([divider("quitter", extra="quit 3")], tmp_path)


@pytest.mark.parametrize("deck, words", [
    (divider("absent_include").text.replace("v1 a 0 2", ".include absent.spice\nv1 a 0 2"),
     "Could not find include file"),
    (divider().text.replace("r1 a b 1k", "x1 a b nosuchcell"), "unknown subckt"),
    # ngspice exits 0 after this one, so only its log tells.
    (divider(extra="let v_div = v(b)/(v(b)-v(b))\nprint v_div").text, "argument out of range"),
    # An alter whose value is a complex vector is dropped with this line, and the run goes on.
    (divider(extra="ac lin 2 1 2\nalter v1 dc = v(a)").text, "Unable to determine the value"),
])
def test_error_line_fails_and_is_quoted(tmp_path, deck, words):
    with pytest.raises(ngspice.SpiceError, match=f"broken.*{words}"):
        ngspice.run([ngspice.Deck("broken", deck, ("v_mid",))], tmp_path)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="divider.*no line 'v_top = number'"):
        ngspice.run([divider(figures=("v_mid", "v_top"))], tmp_path)


def test_garbled_figure_fails(tmp_path):
    extra = "let v_root = sqrt(-1*v(b))\nprint v_root"
    with pytest.raises(ngspice.SpiceError, match=r"divider.*cannot read the figure in 'v_root = 0.0+e\+00,1.0+e\+00'"):
        ngspice.run([divider(extra=extra, figures=("v_mid", "v_root"))], tmp_path)


@pytest.mark.parametrize("line", ["v_mid = 1.2.3", "v_mid = nan", "v_mid ="])
def test_unreadable_number_fails(line):
    with pytest.raises(ngspice.SpiceError, match="cannot read the figure"):
        ngspice.read_figures(f"Circuit: divider\n{line}\n", divider())


def test_figure_printed_twice_fails():
    with pytest.raises(ngspice.SpiceError, match="printed twice"):
        ngspice.read_figures("v_mid = 1.0\nv_mid = 2.0\n", divider())


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SpiceError, match="ngspice is not on PATH"):
        ngspice.run([divider()], tmp_path / "runs")


@pytest.mark.parametrize("jobs", [0, -1, 1.5, True])
def test_worker_count_must_be_whole_and_positive(tmp_path, jobs):
    with pytest.raises(ngspice.SpiceError, match="whole number of 1 or more"):
        ngspice.run([divider()], tmp_path, jobs=jobs)


def test_one_failing_deck_fails_the_batch(tmp_path):
    decks = [divider("good"), divider("quitter", extra="quit 3"), divider("also_good")]
    with pytest.raises(ngspice.SpiceError, match="quitter"):
        ngspice.run(decks, tmp_path, jobs=1)
