import sys

import loops

if __name__ == "__main__":
    sys.exit(loops.main(loops.cmfb_loops(), "cmfb_loop"))
