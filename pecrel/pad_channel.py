import numpy as np

from . import channel

STEP = 1e-12
WINDOW = 20e-9
KEEP = 4e-9
Z0 = 50.0

# built-in transmit and receive loads, from the blocks' own targets
DRIVER_OHMS = 50.0
PAD_FARADS = 200e-15
FLASH_FARADS = 110e-15
DRIVER_EDGE = 50e-12
# mux clock to driver output, an estimate for the built-in set only
LAUNCH_DELAY = 80e-12

# ports of the channel model in the order of pecrel.channel.PORTS
CHANNEL_PORTS = {"victim": (1, 4), "neighbours": [(0, 3), (2, 5)]}


class ChannelError(ValueError):
    pass


class Channel:
    """S parameters (50 ohm) on an even grid from 0 Hz, with the roles of the ports.

    victim is (near, far); neighbours lists (near, far) of each coupled line that the file holds.
    """

    def __init__(self, frequencies, s, victim, neighbours=(), name="channel"):
        frequencies = np.asarray(frequencies, dtype=float)
        s = np.asarray(s, dtype=complex)
        if s.ndim != 3 or s.shape[1] != s.shape[2] or s.shape[0] != len(frequencies):
            raise ChannelError(f"{name}: S must be frequencies x ports x ports, got {s.shape}")
        if len(frequencies) < 8 or frequencies[0] != 0:
            raise ChannelError(f"{name}: S must start at 0 Hz on an even grid")
        spacing = np.diff(frequencies)
        if not np.allclose(spacing, spacing[0], rtol=1e-6):
            raise ChannelError(f"{name}: S must lie on an even frequency grid")
        used = [victim[0], victim[1]] + [port for pair in neighbours for port in pair]
        if len(set(used)) != len(used) or min(used) < 0 or max(used) >= s.shape[1]:
            raise ChannelError(f"{name}: ports {used} do not fit a {s.shape[1]}-port")
        if not np.all(np.isfinite(s)):
            raise ChannelError(f"{name}: S holds a value that is not finite")
        self.frequencies = frequencies
        self.s = s
        self.victim = tuple(victim)
        self.neighbours = [tuple(pair) for pair in neighbours]
        self.name = name
        self.clipped = 0

    def keep_passive(self):
        """Clip every singular value of S above 1, and count the frequencies that needed it."""
        u, sigma, vh = np.linalg.svd(self.s)
        over = sigma > 1.0
        self.clipped = int(np.count_nonzero(over.any(axis=1)))
        if self.clipped:
            sigma = np.minimum(sigma, 1.0)
            self.s = u @ (sigma[..., None] * vh)
        return self.clipped

    def transfer(self, driven, driver_ohms=DRIVER_OHMS, pad_farads=PAD_FARADS, flash_farads=FLASH_FARADS):
        """Victim far-end voltage for 1 V open-circuit at the driven near end, every near end behind
        its driver and pad, every far end loaded by its pad and the flash."""
        ports = self.s.shape[1]
        identity = np.eye(ports)
        y = (identity - self.s) @ np.linalg.inv(identity + self.s) / Z0
        omega = 2j * np.pi * self.frequencies
        nears = [self.victim[0]] + [pair[0] for pair in self.neighbours]
        fars = [self.victim[1]] + [pair[1] for pair in self.neighbours]
        load = np.zeros((len(omega), ports), dtype=complex)
        for port in nears:
            load[:, port] = 1 / driver_ohms + omega * pad_farads
        for port in fars:
            load[:, port] = omega * (pad_farads + flash_farads)
        # a port of the file with no role is left in Z0
        for port in set(range(ports)) - set(nears) - set(fars):
            load[:, port] = 1 / Z0
        admittance = y + load[:, :, None] * identity
        current = np.zeros((len(omega), ports), dtype=complex)
        current[:, driven] = 1 / driver_ohms
        voltage = np.linalg.solve(admittance, current[..., None])[..., 0]
        return voltage[:, self.victim[1]]

    def step_response(self, driven, edge=DRIVER_EDGE, step=STEP, window=WINDOW, keep=KEEP, **loads):
        """Victim far-end response to a 1 V open-circuit ramp of width edge starting at t = 0."""
        points = int(round(window / step))
        bins = np.fft.rfftfreq(points, step)
        top = self.frequencies[-1]
        transfer = self.transfer(driven, **loads)
        inside = bins <= top
        response = np.zeros(len(bins), dtype=complex)
        response[inside] = (np.interp(bins[inside], self.frequencies, transfer.real)
                            + 1j * np.interp(bins[inside], self.frequencies, transfer.imag))
        # a raised-cosine roll-off over the top fifth of the band keeps the step from ringing
        taper = np.clip((top - bins) / (0.2 * top), 0, 1)
        response *= 0.5 - 0.5 * np.cos(np.pi * taper)
        time = np.arange(points) * step
        slope = ((time < edge) / edge) * step
        impulse = np.fft.irfft(np.fft.rfft(slope) * response, points)
        # the sum runs to the sample before, so that sample k holds the step at k steps
        return np.concatenate([[0.0], np.cumsum(impulse)[:-1]])[:int(round(keep / step))]


def from_channel_model(path=channel.CHANNEL, folder=None):
    """The project's coupled RLGC ladder as a 6-port, one AC sweep per driven port."""
    frequencies = channel.frequency_grid()
    frequencies = frequencies[frequencies <= channel.AC_LIMIT]
    columns = []
    for port in channel.PORTS:
        swept, waves = channel.sweep(port, frequencies, channel=path, folder=folder)
        column = np.stack([waves[name] for name in channel.PORTS], axis=1)
        column[:, channel.PORTS.index(port)] -= 1
        columns.append(column)
    s = np.stack(columns, axis=2)
    return Channel(swept, s, CHANNEL_PORTS["victim"], CHANNEL_PORTS["neighbours"], name="channel model")


def default_ports(count):
    """Victim and neighbour ports of a Touchstone file, near ends first (1-based order 1 2 .. n/2, then the far ends)."""
    if count == 2:
        return (0, 1), []
    if count == 4:
        return (0, 2), [(1, 3)]
    if count == 6:
        return CHANNEL_PORTS["victim"], CHANNEL_PORTS["neighbours"]
    raise ChannelError(f"a {count}-port file needs its ports given")


def from_touchstone(path, ports=None, spacing=50e6):
    """A Touchstone file through scikit-rf, renormalised to 50 ohm, put on an even grid from 0 Hz.

    ports is (victim near, victim far, neighbour near, neighbour far, ...) counted from 1.
    """
    import skrf

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ChannelError(f"{path}: not a readable Touchstone file ({error})") from error
    count = network.nports
    if ports is None:
        victim, neighbours = default_ports(count)
    else:
        ports = [int(port) - 1 for port in ports]
        if len(ports) < 2 or len(ports) % 2:
            raise ChannelError("ports are given in pairs of near and far end, the victim first")
        victim = (ports[0], ports[1])
        neighbours = [(ports[index], ports[index + 1]) for index in range(2, len(ports), 2)]
    if not np.allclose(network.z0, Z0):
        network.renormalize(Z0)
    if network.f[0] > 0:
        network = network.extrapolate_to_dc(kind="linear")
    top = network.f[-1]
    grid = np.arange(0.0, top + spacing / 2, spacing)
    grid = grid[grid <= top]
    s = network.interpolate(skrf.Frequency.from_f(grid, unit="hz"), kind="linear").s
    result = Channel(grid, s, victim, neighbours, name=str(path))
    result.keep_passive()
    return result


def responses(chan, vdd_tx, launch=LAUNCH_DELAY, edge=DRIVER_EDGE, step=STEP, **loads):
    """Flash-input edge responses of a linear driver into the channel, as the parameter file holds them."""
    victim = chan.step_response(chan.victim[0], edge, step, **loads)
    delay = int(round(launch / step))
    rise = vdd_tx * np.concatenate([np.zeros(delay), victim])
    if chan.neighbours:
        coupled = chan.step_response(chan.neighbours[0][0], edge, step, **loads)
        coupled = vdd_tx * np.concatenate([np.zeros(delay), coupled])
    else:
        coupled = np.zeros_like(rise)
    return {
        "low_v": 0.0,
        "high_v": float(vdd_tx),
        "rise_response_v": rise.tolist(),
        "fall_response_v": (vdd_tx - rise).tolist(),
        "neighbour_rise_v": coupled.tolist(),
        "neighbour_fall_v": (-coupled).tolist(),
    }
