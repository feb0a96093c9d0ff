from pathlib import Path
from string import Template


class DeckError(Exception):
    pass


def fill(template, values):
    """A bench template with the sizes in place."""
    try:
        text = Path(template).read_text()
    except OSError as error:
        raise DeckError(f"{template}: cannot read the bench ({error.strerror})") from None
    try:
        return Template(text).substitute(values)
    except (KeyError, ValueError) as error:
        raise DeckError(f"{template}: the bench asks for {error}, which the sizes do not give") from None


def with_point(text, library, process, temp, vdd, includes=()):
    """The deck with the models, the point and the included netlists put in after its title line."""
    title, _, body = text.partition("\n")
    header = [f".lib {library} {process}", f".temp {temp:g}", f".param vdd={vdd:g}",
              *(f".include {Path(include).resolve()}" for include in includes), ".option klu"]
    return "\n".join([title, *header, body])
