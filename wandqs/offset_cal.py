from dataclasses import dataclass

WIDTH = 5
MID_SCALE = 16
TOP = (1 << WIDTH) - 1

IDLE, HOLD, VOTE = "idle", "hold", "vote"


@dataclass
class OffsetCal:
    settle: int = 8
    votes: int = 16

    def __post_init__(self):
        if self.settle < 1 or self.votes < 1:
            raise ValueError(f"settle and votes must be at least 1, got {self.settle} and {self.votes}")
        self.reset()

    def reset(self):
        self.state = IDLE
        self.bit_index = WIDTH - 1
        self.found = 0
        self.count = 0
        self.ones = 0
        self.trim = MID_SCALE
        self.busy = False
        self.done = False
        self.fail = False

    def clock(self, start, decision):
        """One rising edge of clk with these inputs."""
        if decision not in (0, 1, False, True) or start not in (0, 1, False, True):
            raise ValueError(f"start and decision must be 0 or 1, got {start!r} and {decision!r}")

        if self.state == IDLE:
            if start:
                self.state = HOLD
                self.bit_index = WIDTH - 1
                self.found = 0
                self.count = 0
                self.ones = 0
                self.trim = MID_SCALE
                self.busy, self.done, self.fail = True, False, False

        elif self.state == HOLD:
            if self.count == self.settle - 1:
                self.state = VOTE
                self.count = 0
                self.ones = 0
            else:
                self.count += 1

        else:
            ones = self.ones + int(decision)
            trial_bit = 1 << self.bit_index
            # a trial bit is kept while the receiver still reads low at it
            found = self.found | trial_bit if 2 * ones < self.votes else self.found
            if self.count == self.votes - 1:
                self.found = found
                self.count = 0
                self.ones = 0
                if self.bit_index == 0:
                    self.state = IDLE
                    self.trim = found
                    self.busy, self.done = False, True
                    self.fail = found in (0, TOP)
                else:
                    self.state = HOLD
                    self.bit_index -= 1
                    self.trim = found | (trial_bit >> 1)
            else:
                self.count += 1
                self.ones = ones


def search(decide, settle=8, votes=16):
    """Runs one search; decide(trim) gives the VOTES decisions that a trial trim draws, in order.

    Returns the final trim, the fail flag, the trials in order and the clock cycles from start to done.
    """
    logic = OffsetCal(settle, votes)
    logic.clock(1, 0)
    cycles = 1
    trials = []
    limit = 1 + WIDTH * (settle + votes)
    while logic.busy:
        if logic.state == HOLD and logic.count == 0:
            decisions = list(decide(logic.trim))
            if len(decisions) != votes:
                raise ValueError(f"trim {logic.trim} drew {len(decisions)} decisions, expected {votes}")
            trials.append((logic.trim, decisions))
        decision = trials[-1][1][logic.count] if logic.state == VOTE else 0
        logic.clock(0, decision)
        cycles += 1
        if cycles > limit:
            raise RuntimeError("the search did not end within its cycle count")
    return logic.trim, logic.fail, trials, cycles
