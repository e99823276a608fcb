"""What every `python -m ivrclk.<module>` shares: bad input ends in one line naming the cause and a
non-zero exit, never a traceback.  A bug (an error class not of this project) keeps its traceback.

    if __name__ == "__main__":
        from . import cli      # not `run`: a module may have its own
        sys.exit(cli.run(main))
"""
import argparse
import sys

from .cells import UnknownCell
from .kit import NoKit


class ArgumentParser(argparse.ArgumentParser):
    """argparse whose usage errors take one line (its own prints the whole usage first)."""

    def error(self, message):
        self.exit(2, f"error: {message} (see {self.prog} -h)\n")


def one_line(e: BaseException) -> str:
    """The error's message on one line; tool output in a message may span several."""
    return " | ".join(line.strip() for line in str(e).splitlines() if line.strip()) or type(e).__name__


def ours(e: BaseException, main) -> bool:
    """An error class of this project, raised on purpose with a message for the user.  A module run
    as `python -m` defines its classes in __main__, main's own module."""
    module = type(e).__module__
    return module == main.__module__ or module.split(".")[0] == __package__


def run(main) -> int:
    """Call main() (it reads sys.argv) and return its exit status: 2 for a bad name on the command
    line, 1 for the project's own errors, a missing kit and unreadable files."""
    try:
        return main() or 0
    except UnknownCell as e:
        print(f"error: {one_line(e)}", file=sys.stderr)
        return 2
    except Exception as e:
        if not (isinstance(e, OSError) or ours(e, main)):
            raise
        # a NoKit message is already the cause, starting 'nokit: ' as the kit's own refusal does
        print(one_line(e) if isinstance(e, NoKit) else f"error: {one_line(e)}", file=sys.stderr)
        return 1
