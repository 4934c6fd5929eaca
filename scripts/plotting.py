"""The plots' shared ending: a footer naming the script and its record, then the PNG."""


def finish(fig, path, footer):
    """Write fig to path with footer in small grey type at its lower right corner."""
    fig.text(0.99, 0.01, footer, fontsize=6, ha="right", color="grey")
    fig.tight_layout()
    fig.savefig(path)
    print(f"wrote {path}")
