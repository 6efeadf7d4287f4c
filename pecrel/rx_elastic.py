import numpy as np

WORD_BITS = 16
STORE_WORDS = 16


class ElasticStore:
    """Bit gearbox and elastic store: 15, 16 or 17 bits in a word clock, 16 out.

    Reading starts once the store is half full, so that it absorbs half its size of slip either way.
    """

    def __init__(self, words=STORE_WORDS, word_bits=WORD_BITS):
        self.size = words * word_bits
        self.word_bits = word_bits
        self.fill = 0
        self.reading = False
        self.overflows = 0
        self.underflows = 0
        self.lowest = self.size
        self.highest = 0

    def run(self, written):
        """Store level after each word clock, for the bits written in each."""
        levels = np.empty(len(written), dtype=int)
        for word, count in enumerate(written):
            self.fill += int(count)
            if not self.reading and self.fill >= self.size // 2 + self.word_bits:
                self.reading = True
            if self.reading:
                self.fill -= self.word_bits
                self.lowest = min(self.lowest, self.fill)
            if self.fill > self.size:
                self.overflows += 1
                self.fill = self.size
            if self.fill < 0:
                self.underflows += 1
                self.fill = 0
            self.highest = max(self.highest, self.fill)
            levels[word] = self.fill
        return levels

    @property
    def slips(self):
        return self.overflows + self.underflows
