import sys


def run(main, name):
    """Call a bench's main, and when a simulation or measurement fails print why and exit with status 1."""
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f'{name} bench failed: {error}', file=sys.stderr)
        sys.exit(1)
