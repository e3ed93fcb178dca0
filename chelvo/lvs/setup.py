# ======================================================================
# setup.py   Reader of the netgen setup
# ======================================================================

import dataclasses

from chelvo.lvs.files import LvsError, read_text

# Characters that make Tcl substitute into a word outside braces
SUBSTITUTION = set("$[\\")


@dataclasses.dataclass(frozen=True)
class Command:
    words: tuple
    lines: tuple            # line of each word
    literal: tuple          # False for a word that Tcl would substitute into

    @property
    def kind(self):
        if self.words[0] in ("ignore", "flatten", "equate") and len(self.words) > 1 \
                and self.words[1].isalpha() and self.words[1].islower():
            return f"{self.words[0]} {self.words[1]}"
        return self.words[0]


def tcl_commands(text):
    """The commands of a Tcl script as Tcl splits them, each word with braces and quotes taken off.

    Nothing is evaluated. A word in braces is literal. A bare or quoted word
    that holds $, [ or a backslash, and the argument expansion {*}, are
    marked as not literal."""
    commands, words, lines, literal = [], [], [], []
    position, line = 0, 1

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

    def word_ends(start, what):
        if position < len(text) and text[position] not in " \t\r\n;":
            raise ValueError(f"line {start}: extra characters after the close {what}")

    while position < len(text):
        char = text[position]
        if char in " \t\r":
            position += 1
        elif char == "\\" and text[position + 1:position + 2] == "\n":
            line += 1
            position += 2
        elif char in "\n;":
            if words:
                commands.append(Command(tuple(words), tuple(lines), tuple(literal)))
                words, lines, literal = [], [], []
            line += char == "\n"
            position += 1
        elif char == "#" and not words:
            # Tcl carries a comment on past a backslash at the end of its
            # line, which hides the next line from netgen but not from a
            # reader of the file, so such a comment is refused.
            start = line
            while position < len(text) and text[position] != "\n":
                if text[position] == "\\":
                    if text[position + 1:position + 2] == "\n":
                        raise ValueError(f"line {start}: comment continued onto the next line by a backslash")
                    position += 1
                position += 1
        elif char == "{":
            start, begin = line, position + 1
            position += 1
            close("{", "}", start)
            word = text[begin:position - 1]
            if word == "*" and position < len(text) and text[position] not in " \t\r\n;":
                words.append("{*}")
                lines.append(start)
                literal.append(False)
                continue
            word_ends(start, "brace")
            words.append(word)
            lines.append(start)
            literal.append(True)
        elif char == '"':
            start, begin = line, position + 1
            position += 1
            close('"', '"', start)
            word_ends(start, "quote")
            words.append(text[begin:position - 1])
            lines.append(start)
            literal.append(not SUBSTITUTION & set(words[-1]))
        else:
            start, begin = line, position
            while position < len(text) and text[position] not in " \t\r\n;":
                if text[position] == "[":
                    position += 1
                    close("[", "]", line)
                elif text[position] == "\\":
                    position += 2
                else:
                    position += 1
            words.append(text[begin:position])
            lines.append(start)
            literal.append(not SUBSTITUTION & set(words[-1]))
    if words:
        commands.append(Command(tuple(words), tuple(lines), tuple(literal)))
    return commands


def read_setup(path):
    """The commands of the setup. Nothing in it is run, so a loop or a
    condition is one command, which the audit then refuses."""
    text = read_text(path, "netgen setup")
    try:
        return tcl_commands(text)
    except ValueError as error:
        raise LvsError(f"{path}: {error}") from None
