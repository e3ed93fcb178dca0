# ======================================================================
# setup.py   Reader of the netgen setup
# ======================================================================

import dataclasses
import re

from chelvo.lvs.files import LvsError, read_text

# ======================================================================
# netgen setup
# ======================================================================

@dataclasses.dataclass(frozen=True)
class Command:
    words: tuple
    lines: tuple            # line of each word

    @property
    def kind(self):
        if self.words[0] in ("ignore", "flatten", "equate") and len(self.words) > 1 \
                and re.fullmatch(r"[a-z]+", self.words[1]):
            return f"{self.words[0]} {self.words[1]}"
        return self.words[0]


def tcl_words(text, first_line=1):
    """The commands of a Tcl script, each word with braces and quotes taken off."""
    commands, words, lines = [], [], []
    position, line = 0, first_line

    def close(opening, closing, start):
        nonlocal position, line
        depth = 0
        while position < len(text):
            char = text[position]
            if char == "\\":
                line += text[position:position + 2].count("\n")
                position += 2
                continue
            line += char == "\n"
            position += 1
            if char == opening and opening != closing:
                depth += 1
            elif char == closing:
                if depth == 0:
                    return
                depth -= 1
        raise ValueError(f"line {start}: unbalanced '{opening}'")

    while position < len(text):
        char = text[position]
        if char in " \t":
            position += 1
        elif char == "\\" and text[position + 1:position + 2] == "\n":
            line += 1
            position += 2
        elif char in "\n;":
            if words:
                commands.append(Command(tuple(words), tuple(lines)))
                words, lines = [], []
            line += char == "\n"
            position += 1
        elif char == "#" and not words:
            while position < len(text) and text[position] != "\n":
                position += 1
        elif char in "{\"":
            start, begin = line, position + 1
            position += 1
            close("{" if char == "{" else '"', "}" if char == "{" else '"', start)
            words.append(text[begin:position - 1])
            lines.append(start)
        else:
            start, begin = line, position
            while position < len(text) and text[position] not in " \t\n;":
                if text[position] == "[":
                    position += 1
                    close("[", "]", line)
                elif text[position] == "\\":
                    position += 2
                else:
                    position += 1
            words.append(text[begin:position])
            lines.append(start)
    if words:
        commands.append(Command(tuple(words), tuple(lines)))
    return commands


def script_bodies(command):
    """The words of a control command that are scripts."""
    words = command.words
    if words[0] in ("foreach", "while", "for", "proc"):
        return [len(words) - 1] if len(words) > 2 else []
    if words[0] == "catch":
        return [1] if len(words) > 1 else []
    if words[0] != "if":
        return []
    bodies, index = [], 1
    while index < len(words):
        index += 1
        if index < len(words) and words[index] == "then":
            index += 1
        if index >= len(words):
            break
        bodies.append(index)
        index += 1
        if index < len(words) and words[index] == "elseif":
            index += 1
            continue
        if index < len(words) and words[index] == "else":
            index += 1
        if index < len(words):
            bodies.append(index)
        break
    return bodies


def read_setup(path):
    """Every command of the setup, those inside loops and conditions included."""
    text = read_text(path, "netgen setup")

    def walk(script, first_line):
        found = []
        for command in tcl_words(script, first_line):
            found.append(command)
            for index in script_bodies(command):
                found += walk(command.words[index], command.lines[index])
        return found

    try:
        return walk(text, 1)
    except ValueError as error:
        raise LvsError(f"{path}: {error}") from None

