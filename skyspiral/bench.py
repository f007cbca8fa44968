"""Pieces of the signoff benches that other decks reuse."""

from pathlib import Path


def elements(deck):
    """The deck's element and .param lines, without its title, analyses, control block and .end."""
    lines = Path(deck).read_text().splitlines()[1:]
    body, in_control = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        if not in_control and not word.startswith((".dc", ".tran", ".ac", ".op", ".end")):
            body.append(line)
        if word.startswith(".endc"):
            in_control = False
    return body
