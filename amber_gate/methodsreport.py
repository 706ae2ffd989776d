# Sections of the methods report

from pathlib import Path

# Sections that later commands replace and make methods carries over, by name: the corner
# comparison (make corner-methods), the reference's convergence at ss and ff (make
# convergence), the offset scan of single boundaries (make scan) and the extracted comparison
# (make extracted-methods)
CORNER = "corner comparison"
CONVERGENCE = "reference convergence at ss and ff"
SCAN = "boundary scan"
EXTRACTED = "extracted comparison"
SECTIONS = (CORNER, CONVERGENCE, SCAN, EXTRACTED)


def begin(name=CORNER):
    return f"<!-- {name}: begin -->"


def end(name=CORNER):
    return f"<!-- {name}: end -->"


BEGIN = begin(CORNER)
END = end(CORNER)


class SectionError(Exception):
    pass


def replace_section(text, new_section, name=CORNER):
    """Report text with one named section replaced, or the section added at the end."""
    first, last = begin(name), end(name)
    begins, ends = text.count(first), text.count(last)
    if begins == 0 and ends == 0:
        return text.rstrip("\n") + "\n\n" + new_section + "\n"
    if begins != 1 or ends != 1 or text.index(first) > text.index(last):
        raise SectionError(f"report holds {begins} begin and {ends} end markers of the "
                           f"{name} section, expected one each in that order")
    start, stop = text.index(first), text.index(last) + len(last)
    return text[:start] + new_section + text[stop:]


def kept_section(text, name=CORNER):
    """One named section of a report, or None when it has none."""
    first, last = begin(name), end(name)
    if first not in text and last not in text:
        return None
    replace_section(text, "", name)
    return text[text.index(first):text.index(last) + len(last)]


def carried(report_path, new_text):
    """New report text with every named section of the report it replaces, in their order."""
    path = Path(report_path)
    old_text = path.read_text() if path.is_file() else ""
    for name in SECTIONS:
        old = kept_section(old_text, name)
        if old is not None:
            new_text = replace_section(new_text, old, name)
    return new_text


def write_section(report_path, new_section, name=CORNER):
    """Replace one named section of a report that make methods wrote."""
    path = Path(report_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SectionError(f"report {path} cannot be read ({error.strerror}); it is written "
                           "by make methods") from None
    path.write_text(replace_section(text, new_section, name))
    return path


def keep(out, text, report_path=None, name=CORNER):
    """Write a section into the run's out folder and, given a report, into the report; the
    problems that stop it, as lines."""
    Path(out, "section.md").write_text(text + "\n")
    if not report_path:
        return []
    try:
        write_section(report_path, text, name)
    except SectionError as error:
        return [str(error)]
    return []
