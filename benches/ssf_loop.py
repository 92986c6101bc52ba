import sys

import loops

if __name__ == "__main__":
    sys.exit(loops.main(loops.ssf_loops(), "ssf_loop"))
