"""Start-up times of the startup_offset bench from its wrdata files."""

import sys

from artful import post, startup


def main(argv=None):
    return post.run_folder(argv, "artful.startup_offset", "Print the startup_offset bench figures.",
                           startup.offset_summary)


if __name__ == "__main__":
    sys.exit(main())
