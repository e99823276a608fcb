"""Writing build outputs and committed views: a temp file beside the target, moved into place only
when it is complete, so a failed build never leaves a half-written or overwritten view."""
import os
import tempfile
from contextlib import contextmanager
from pathlib import Path


@contextmanager
def replacing(path, suffix: str = ".tmp"):
    """Yield a temp path beside `path` (ending in `suffix`, which tools that pick a format by
    extension need); it replaces `path` only if the block completes."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=suffix)
    os.close(fd)
    try:
        yield Path(tmp)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)


def write_text(path, text: str) -> Path:
    with replacing(path) as tmp:
        tmp.write_text(text)
    return Path(path)


def write_gds(layout, path) -> Path:
    """GDS2 with no timestamps (klayout stamps the write time by default), so two builds of the
    same layout give the same bytes; through a temp file like every other view."""
    import klayout.db as db
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    with replacing(path, suffix=".gds") as tmp:
        layout.write(str(tmp), opts)
    return Path(path)
