# Sections of the methods report

from pathlib import Path

# Markers of the corner comparison's section, which make corner-methods replaces and make
# methods carries over
BEGIN = "<!-- corner comparison: begin -->"
END = "<!-- corner comparison: end -->"


class SectionError(Exception):
    pass


def replace_section(text, new_section):
    """Report text with its corner section replaced, or the section added at the end."""
    begins, ends = text.count(BEGIN), text.count(END)
    if begins == 0 and ends == 0:
        return text.rstrip("\n") + "\n\n" + new_section + "\n"
    if begins != 1 or ends != 1 or text.index(BEGIN) > text.index(END):
        raise SectionError(f"report holds {begins} begin and {ends} end markers of the corner "
                           f"section, expected one each in that order")
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    return text[:start] + new_section + text[stop:]


def kept_section(text):
    """The corner section of a report, or None when it has none."""
    if BEGIN not in text and END not in text:
        return None
    replace_section(text, "")
    return text[text.index(BEGIN):text.index(END) + len(END)]


def carried(report_path, new_text):
    """New report text with the corner section of the report it replaces, if it had one."""
    path = Path(report_path)
    old = kept_section(path.read_text()) if path.is_file() else None
    return new_text if old is None else replace_section(new_text, old)


def write_section(report_path, new_section):
    """Replace the corner section of a report that make methods wrote."""
    path = Path(report_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SectionError(f"report {path} cannot be read ({error.strerror}); it is written "
                           "by make methods") from None
    path.write_text(replace_section(text, new_section))
    return path
