# ---------------------------------------------------------------------------
# template.py: row template numbers and the site LEF
# ---------------------------------------------------------------------------

from __future__ import annotations

import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
DATA_FILE = ROOT / "layout" / "template.mk"
SITE_LEF  = ROOT / "lef" / "perivolt_site.lef"
LINE      = re.compile(r"([A-Z][A-Z0-9_]*)[ \t]*=[ \t]*([^#$\\= \t][^#$\\=]*?)[ \t]*")
NUMBER    = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)")
INTEGER   = re.compile(r"[-+]?\d+")

LEF_HEADER = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR"}
SITE_ITEMS = {"CLASS", "SYMMETRY", "SIZE"}


class TemplateError(ValueError):
    pass


# --- data file --------------------------------------------------------------

@dataclass(frozen=True)
class Template:
    source: Path
    values: dict[str, str]

    def text(self, key: str) -> str:
        if key not in self.values:
            raise TemplateError(f"{self.source}: no {key}")
        return self.values[key]

    def words(self, key: str) -> tuple[str, ...]:
        return tuple(self.text(key).split())

    def numbers(self, key: str) -> tuple[Decimal, ...]:
        found = self.words(key)
        if not all(NUMBER.fullmatch(word) for word in found):
            raise TemplateError(f"{self.source}: {key} = {self.text(key)} is not a list of numbers")
        return tuple(Decimal(word) for word in found)

    def number(self, key: str) -> Decimal:
        found = self.numbers(key)
        if len(found) != 1:
            raise TemplateError(f"{self.source}: {key} = {self.text(key)} is not one number")
        return found[0]

    def integer(self, key: str) -> int:
        value = self.text(key)
        if not INTEGER.fullmatch(value):
            raise TemplateError(f"{self.source}: {key} = {value} is not a whole number")
        return int(value)


def read(path: Path | str = DATA_FILE) -> Template:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError(f"{path}: unreadable template file ({error})") from error
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise TemplateError(f"{path}:{number}: unreadable line {line.strip()!r}")
        key, value = match.groups()
        if key in values:
            raise TemplateError(f"{path}:{number}: {key} given twice")
        values[key] = value
    return Template(path, values)


# --- site LEF ---------------------------------------------------------------

@dataclass(frozen=True)
class Site:
    name:       str
    site_class: str
    symmetry:   tuple[str, ...]
    width:      Decimal
    height:     Decimal


def statements(path: Path):
    """Yield (words, line) for each statement, a bare END line being one."""
    words, start = [], 0
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        for token in line.split("#", 1)[0].split():
            if not words:
                start = number
            if token == ";":
                yield words, start
                words = []
                continue
            words.append(token)
            if words[0] == "END" and len(words) == 2:
                yield words, start
                words = []
            elif words[0] == "SITE" and len(words) == 2:
                yield words, start
                words = []
    if words:
        raise TemplateError(f"{path}:{start}: truncated statement {' '.join(words)}")


def read_site(path: Path | str = SITE_LEF) -> Site:
    path = Path(path)
    try:
        found = list(statements(path))
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError(f"{path}: unreadable site LEF ({error})") from error
    site, items, ended, library = None, {}, False, False
    for words, number in found:
        where = f"{path}:{number}"
        if library:
            raise TemplateError(f"{where}: {' '.join(words)} after END LIBRARY")
        if words == ["END", "LIBRARY"]:
            library = True
        elif site is None and words[0] in LEF_HEADER and len(words) == 2:
            continue
        elif site is None and words[0] == "SITE":
            site = words[1]
        elif site is not None and not ended and words == ["END", site]:
            ended = True
        elif site is not None and not ended and words[0] in SITE_ITEMS:
            if words[0] in items:
                raise TemplateError(f"{where}: {words[0]} given twice in SITE {site}")
            items[words[0]] = (words[1:], where)
        else:
            raise TemplateError(f"{where}: unexpected {' '.join(words)}")
    if site is None or not ended or not library:
        missing = "SITE" if site is None else f"END {site}" if not ended else "END LIBRARY"
        raise TemplateError(f"{path}: no {missing}")
    absent = sorted(SITE_ITEMS - set(items))
    if absent:
        raise TemplateError(f"{path}: SITE {site} has no {', '.join(absent)}")

    # values
    site_class, where = items["CLASS"]
    if len(site_class) != 1:
        raise TemplateError(f"{where}: CLASS {' '.join(site_class)}")
    symmetry, where = items["SYMMETRY"]
    if not symmetry or not set(symmetry) <= {"X", "Y", "R90"}:
        raise TemplateError(f"{where}: SYMMETRY {' '.join(symmetry)}")
    size, where = items["SIZE"]
    if len(size) != 3 or size[1] != "BY" or not all(NUMBER.fullmatch(word) for word in size[::2]):
        raise TemplateError(f"{where}: SIZE {' '.join(size)}")
    return Site(site, site_class[0], tuple(symmetry), Decimal(size[0]), Decimal(size[2]))


def site_differences(site: Site, template: Template) -> list[str]:
    wanted = [
        ("name",     site.name,               template.text("TEMPLATE_SITE_NAME")),
        ("class",    site.site_class,         template.text("TEMPLATE_SITE_CLASS")),
        ("symmetry", sorted(site.symmetry),   sorted(template.words("TEMPLATE_SITE_SYMMETRY"))),
        ("width",    site.width,              template.number("TEMPLATE_SITE_WIDTH")),
        ("height",   site.height,             template.number("TEMPLATE_CELL_HEIGHT")),
    ]
    return [f"site {item} {found} in the LEF, {expected} in the template"
            for item, found, expected in wanted if found != expected]
