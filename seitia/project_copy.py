"""A copy of the project in which a tool may change circuits and benches"""

import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def copy_project(tree, root=ROOT):
    """Copy benches, signoff and circuits into a fresh `tree`, and link the scripts and the drawn core.

    signoff run in the copy simulates the project's own drawing of the core, build/gds."""
    tree = Path(tree)
    if tree.exists():
        shutil.rmtree(tree)
    tree.mkdir(parents=True)
    for folder in ("benches", "signoff", "circuits"):
        shutil.copytree(root / folder, tree / folder)
    (tree / "seitia").symlink_to(root / "seitia")
    (tree / "build").mkdir()
    (tree / "build" / "gds").symlink_to(root / "build" / "gds")
    return tree
