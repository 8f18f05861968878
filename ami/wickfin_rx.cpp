// -----------------------------------------------------------------------------
// wickfin_rx.cpp           Wickfin receiver IBIS-AMI model
// -----------------------------------------------------------------------------
#include <algorithm>
#include <cctype>
#include <cmath>
#include <complex>
#include <cstdio>
#include <deque>
#include <limits>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#ifdef WICKFIN_TABLES
#include WICKFIN_TABLES
#else
#include "wickfin_rx_tables.h"
#endif

namespace {

using Complex = std::complex<double>;

// -----------------------------------------------------------------------------
// Constants
// -----------------------------------------------------------------------------
constexpr double LOOKAHEAD    = 1e-9;     // s of each block's response kept ahead of its centre
constexpr double PI           = 3.14159265358979323846;
constexpr int    DIRECT_LIMIT = 64;       // samples per call below which filters run without FFT
constexpr int    VGA_CODES    = 32;
constexpr int    CTLE_CODES   = 16;
constexpr int    TAP_CODES    = 64;
constexpr double CTLE_TIE     = 0.01;     // scores this close to the best count as equal
constexpr int    PHASES       = 64;       // instants per UI in an eye scan
constexpr int    TAP_ROUNDS   = 4;        // tap and sample settled together
constexpr double ISI_SPAN     = 8e-9;     // s of post-cursors an eye counts
constexpr double SWING_LOW    = 0.05;     // V peak-to-peak differential
constexpr double SWING_HIGH   = 2.0;
const char       ROOT_NAME[]  = "wickfin_rx";

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::string format(const char *pattern, double value)
{
    char text[160];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

// -----------------------------------------------------------------------------
// FFT, radix 2
// -----------------------------------------------------------------------------
class Fft {
public:
    explicit Fft(size_t size) : size_(size), reversed_(size), twiddle_(size / 2)
    {
        int bits = 0;
        while ((size_t(1) << bits) < size)
            ++bits;
        for (size_t i = 0; i < size; ++i) {
            size_t r = 0;
            for (int b = 0; b < bits; ++b)
                r |= ((i >> b) & 1) << (bits - 1 - b);
            reversed_[i] = r;
        }
        for (size_t k = 0; k < size / 2; ++k)
            twiddle_[k] = std::polar(1.0, -2 * PI * double(k) / double(size));
    }

    void run(std::vector<Complex> &data, bool inverse) const
    {
        for (size_t i = 0; i < size_; ++i)
            if (i < reversed_[i])
                std::swap(data[i], data[reversed_[i]]);
        for (size_t span = 2; span <= size_; span *= 2) {
            size_t stride = size_ / span;
            for (size_t start = 0; start < size_; start += span)
                for (size_t k = 0; k < span / 2; ++k) {
                    Complex w = twiddle_[k * stride];
                    if (inverse)
                        w = std::conj(w);
                    Complex even = data[start + k];
                    Complex odd = data[start + k + span / 2] * w;
                    data[start + k] = even + odd;
                    data[start + k + span / 2] = even - odd;
                }
        }
        if (inverse)
            for (auto &value : data)
                value /= double(size_);
    }

private:
    size_t size_;
    std::vector<size_t> reversed_;
    std::vector<Complex> twiddle_;
};

size_t power_of_two(size_t least)
{
    size_t size = 1;
    while (size < least)
        size *= 2;
    return size;
}

// -----------------------------------------------------------------------------
// FIR filter with its input history
// -----------------------------------------------------------------------------
class Filter {
public:
    explicit Filter(std::vector<double> taps) : taps_(std::move(taps)), history_(taps_.size() - 1, 0.0) {}

    // streaming: history carries across calls
    void run(const double *input, double *output, size_t count)
    {
        std::vector<double> extended(history_);
        extended.insert(extended.end(), input, input + count);
        convolve(extended, output, count);
        std::copy(extended.end() - long(history_.size()), extended.end(), history_.begin());
    }

    // linear convolution from rest, truncated to the input's length
    std::vector<double> apply(const std::vector<double> &input)
    {
        std::vector<double> extended(history_.size(), 0.0);
        extended.insert(extended.end(), input.begin(), input.end());
        std::vector<double> output(input.size());
        convolve(extended, output.data(), input.size());
        return output;
    }

private:
    // output[n] = sum_k taps[k] extended[history + n - k]
    void convolve(const std::vector<double> &extended, double *output, size_t count)
    {
        size_t length = taps_.size();
        if (count <= size_t(DIRECT_LIMIT)) {
            for (size_t n = 0; n < count; ++n) {
                double sum = 0;
                const double *newest = extended.data() + length - 1 + n;
                for (size_t k = 0; k < length; ++k)
                    sum += taps_[k] * newest[-long(k)];
                output[n] = sum;
            }
            return;
        }

        size_t segment = std::min(count, length);
        size_t size = power_of_two(length - 1 + segment);
        const auto &plan = transform(size);
        const auto &spectrum = taps_spectrum(size);
        std::vector<Complex> work(size);
        for (size_t done = 0; done < count; done += segment) {
            size_t part = std::min(segment, count - done);
            std::fill(work.begin(), work.end(), Complex(0));
            for (size_t i = 0; i < length - 1 + part; ++i)
                work[i] = extended[done + i];
            plan.run(work, false);
            for (size_t i = 0; i < size; ++i)
                work[i] *= spectrum[i];
            plan.run(work, true);
            for (size_t i = 0; i < part; ++i)
                output[done + i] = work[length - 1 + i].real();
        }
    }

    const Fft &transform(size_t size)
    {
        auto found = plans_.find(size);
        if (found == plans_.end())
            found = plans_.emplace(size, std::make_unique<Fft>(size)).first;
        return *found->second;
    }

    const std::vector<Complex> &taps_spectrum(size_t size)
    {
        auto found = spectra_.find(size);
        if (found == spectra_.end()) {
            std::vector<Complex> spectrum(size);
            std::copy(taps_.begin(), taps_.end(), spectrum.begin());
            transform(size).run(spectrum, false);
            found = spectra_.emplace(size, std::move(spectrum)).first;
        }
        return found->second;
    }

    std::vector<double> taps_;
    std::vector<double> history_;
    std::map<size_t, std::unique_ptr<Fft>> plans_;
    std::map<size_t, std::vector<Complex>> spectra_;
};

// -----------------------------------------------------------------------------
// Blocks from the tables
// -----------------------------------------------------------------------------
// A measured transfer at frequency f: zero above the last point, the first point's real part at DC,
// linear in real and imaginary parts between
Complex on_bin(const double (*transfer)[2], double f)
{
    const double *freq = tables::freq;
    int last = tables::freq_count - 1;
    if (f > freq[last])
        return 0.0;
    if (f <= freq[0]) {
        double w = f / freq[0];
        return {transfer[0][0], w * transfer[0][1]};
    }
    int j = int(std::upper_bound(freq, freq + last + 1, f) - freq) - 1;
    if (j >= last)
        return {transfer[last][0], transfer[last][1]};
    double w = (f - freq[j]) / (freq[j + 1] - freq[j]);
    return {transfer[j][0] + w * (transfer[j + 1][0] - transfer[j][0]),
            transfer[j][1] + w * (transfer[j + 1][1] - transfer[j][1])};
}

// FIR taps of a transfer at step. The record spans the slowest response the grid holds (1 / its lowest
// frequency) and LOOKAHEAD more; the response is rotated by LOOKAHEAD so that the ringing ahead of its
// centre, which the hard band edge puts there, is kept rather than wrapped to the far end.
std::vector<double> block_taps(const double (*transfer)[2], double step, size_t &ahead)
{
    ahead = size_t(std::lround(LOOKAHEAD / step));
    size_t size = power_of_two(size_t(std::ceil(1.0 / tables::freq[0] / step)) + ahead);
    std::vector<Complex> spectrum(size);
    for (size_t k = 0; k <= size / 2; ++k) {
        Complex value = on_bin(transfer, double(k) / (double(size) * step));
        if (k == 0 || k == size / 2)
            value = value.real();
        spectrum[k] = value;
        if (k > 0 && k < size / 2)
            spectrum[size - k] = std::conj(value);
    }
    Fft(size).run(spectrum, true);
    std::vector<double> taps(size);
    for (size_t n = 0; n < size; ++n)
        taps[(n + ahead) % size] = spectrum[n].real();
    return taps;
}

// static curve as a function of its own small-signal output u: c(u / c'(0)) - c(0)
struct Shape {
    tables::Curve curve;

    double operator()(double u) const
    {
        const double *vin = tables::curve_vin + curve.first;
        const double *vout = tables::curve_vout + curve.first;
        int last = curve.count - 1;
        double x = u / curve.slope;
        if (x <= vin[0])
            return vout[0] - curve.rest;
        if (x >= vin[last])
            return vout[last] - curve.rest;
        int j = int(std::upper_bound(vin, vin + curve.count, x) - vin) - 1;
        double w = (x - vin[j]) / (vin[j + 1] - vin[j]);
        return vout[j] + w * (vout[j + 1] - vout[j]) - curve.rest;
    }
};

struct Block {
    const char *name;
    Filter filter;
    Shape shape;
    double gain;            // chord gain at the operating level, applied by Init
};

// -----------------------------------------------------------------------------
// Parameter string
// -----------------------------------------------------------------------------
struct Codes {
    int vga = tables::default_vga;
    int ctle = tables::default_ctle;
    int tap = tables::default_tap;
    int tap_sign = tables::default_tap_sign;
};

struct Settings {
    Codes codes;
    bool adapt = true;
    double tx_swing = tables::default_tx_swing;
};

struct Token {
    enum Kind { Open, Close, Word, Quoted } kind;
    std::string text;
};

std::vector<Token> tokens_of(const std::string &text)
{
    std::vector<Token> found;
    size_t i = 0;
    while (i < text.size()) {
        char c = text[i];
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (c == '(' || c == ')') {
            found.push_back({c == '(' ? Token::Open : Token::Close, std::string(1, c)});
            ++i;
        } else if (c == '"') {
            size_t end = text.find('"', i + 1);
            if (end == std::string::npos)
                throw Failure("unterminated string in the parameter string");
            found.push_back({Token::Quoted, text.substr(i + 1, end - i - 1)});
            i = end + 1;
        } else {
            size_t end = i;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) &&
                   text[end] != '(' && text[end] != ')' && text[end] != '"')
                ++end;
            found.push_back({Token::Word, text.substr(i, end - i)});
            i = end;
        }
    }
    return found;
}

int integer_of(const std::string &name, const Token &token, int low, int high)
{
    const std::string &text = token.text;
    size_t digits = (!text.empty() && (text[0] == '+' || text[0] == '-')) ? 1 : 0;
    bool plain = token.kind == Token::Word && text.size() > digits && text.size() - digits <= 9 &&
                 std::all_of(text.begin() + long(digits), text.end(),
                             [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
    if (!plain)
        throw Failure(name + " must be an integer, not '" + text + "'");
    int value = std::stoi(text);
    if (value < low || value > high)
        throw Failure(name + " " + text + " is outside " + std::to_string(low) + " to " + std::to_string(high));
    return value;
}

bool boolean_of(const std::string &name, const Token &token)
{
    if (token.kind == Token::Word && (token.text == "True" || token.text == "true"))
        return true;
    if (token.kind == Token::Word && (token.text == "False" || token.text == "false"))
        return false;
    throw Failure(name + " must be True or False, not '" + token.text + "'");
}

double float_of(const std::string &name, const Token &token, double low, double high)
{
    const std::string &text = token.text;
    size_t used = 0;
    double value = std::numeric_limits<double>::quiet_NaN();
    if (token.kind == Token::Word && !text.empty() && text.size() <= 32) {
        try {
            value = std::stod(text, &used);
        } catch (const std::exception &) {
            used = 0;
        }
    }
    if (used == 0 || used != text.size() || !std::isfinite(value))
        throw Failure(name + " must be a number, not '" + text + "'");
    if (value < low || value > high)
        throw Failure(name + " " + text + format(" is outside %g", low) + format(" to %g", high));
    return value;
}

// (root (name value) ...) with the codes, adapt and tx_swing as the only names; any other shape fails
Settings parse_parameters(const char *text, std::string &root)
{
    if (text == nullptr)
        throw Failure("no parameter string");
    std::vector<Token> tokens = tokens_of(text);
    size_t at = 0;
    auto next = [&](const char *wanted) -> const Token & {
        if (at >= tokens.size())
            throw Failure(std::string("the parameter string ends where ") + wanted + " is due");
        return tokens[at++];
    };

    if (next("'('").kind != Token::Open)
        throw Failure("the parameter string must open with '('");
    const Token &name = next("the root name");
    if (name.kind != Token::Word)
        throw Failure("the parameter string lacks its root name");
    root = name.text;

    Settings settings;
    Codes &codes = settings.codes;
    std::vector<std::string> seen;
    while (true) {
        const Token &token = next("')'");
        if (token.kind == Token::Close)
            break;
        if (token.kind != Token::Open)
            throw Failure("unexpected '" + token.text + "' in the parameter string");
        const Token &key = next("a parameter name");
        if (key.kind != Token::Word)
            throw Failure("a parameter lacks its name");
        const Token &value = next("a value");
        if (value.kind == Token::Open || value.kind == Token::Close)
            throw Failure("parameter " + key.text + " must hold one value");
        if (next("')'").kind != Token::Close)
            throw Failure("parameter " + key.text + " must hold one value");
        if (std::find(seen.begin(), seen.end(), key.text) != seen.end())
            throw Failure("parameter " + key.text + " is given twice");
        seen.push_back(key.text);

        if (key.text == "vga_code")
            codes.vga = integer_of(key.text, value, 0, VGA_CODES - 1);
        else if (key.text == "ctle_code")
            codes.ctle = integer_of(key.text, value, 0, CTLE_CODES - 1);
        else if (key.text == "tap_code")
            codes.tap = integer_of(key.text, value, 0, TAP_CODES - 1);
        else if (key.text == "tap_sign")
            codes.tap_sign = integer_of(key.text, value, 0, 1);
        else if (key.text == "adapt")
            settings.adapt = boolean_of(key.text, value);
        else if (key.text == "tx_swing")
            settings.tx_swing = float_of(key.text, value, SWING_LOW, SWING_HIGH);
        else
            throw Failure("unknown parameter " + key.text);
    }
    if (at != tokens.size())
        throw Failure("text follows the closing ')' of the parameter string");
    return settings;
}

// -----------------------------------------------------------------------------
// Tap of one clock phase
// -----------------------------------------------------------------------------
// Moves first order with tau towards each target from its event time; holds -1 before the first.
class Tap {
public:
    explicit Tap(double tau) : tau_(tau) {}

    void push(double time, double target) { pending_.emplace_back(time, target); }

    double level(double time)
    {
        while (!pending_.empty() && pending_.front().first <= time) {
            auto [event, target] = pending_.front();
            pending_.pop_front();
            start_ = segment(event);
            event_ = event;
            target_ = target;
        }
        return segment(time);
    }

private:
    double segment(double time) const
    {
        if (event_ == -std::numeric_limits<double>::infinity())
            return start_;
        return target_ + (start_ - target_) * std::exp(-(time - event_) / tau_);
    }

    double tau_;
    double event_ = -std::numeric_limits<double>::infinity();
    double start_ = -1.0;
    double target_ = -1.0;
    std::deque<std::pair<double, double>> pending_;
};

// -----------------------------------------------------------------------------
// Model
// -----------------------------------------------------------------------------
enum Stage { FRONTEND, CTLE1, CTLE2, SUMMER, STAGES };

const char *const STAGE_NAMES[STAGES] = {"frontend", "ctle1", "ctle2", "summer"};

// One code setting on the operating copy of the impulse: its gains and its one-tap eye
struct Trial {
    Codes codes;
    double gains[STAGES] = {1, 1, 1, 1};
    double sample = 0;      // s into the record, the main cursor's instant
    double main = 0;        // V
    double post = 0;        // V, first post-cursor before the tap
    double height = 0;      // V, 2 (main - sum of the other cursors' magnitudes), the tap applied
    double score = -std::numeric_limits<double>::infinity();
};

struct Model {
    bool ready = false;
    std::string root = ROOT_NAME;
    std::string parameters_out;
    std::string message;

    double step = 0;
    double ui = 0;
    Settings settings;
    Codes codes;
    std::vector<Block> blocks;
    double latency = 0;         // s from input to output, LOOKAHEAD per block
    double phase = 0;           // s after a UI boundary at which the data is sampled
    double tap_step = 0;        // V at the summer per unit tap level
    double scale = 0;           // operating copy over the given impulse
    Trial chosen;

    // Init state
    std::vector<double> operating;
    std::map<std::pair<int, int>, std::unique_ptr<Filter>> filters;
    std::map<int, std::pair<std::vector<double>, double>> fronts;
    std::map<std::pair<int, int>, Trial> trials;

    // GetWave state
    long long sample = 0;       // index of the next input sample
    double previous = 0;        // summer output of the last sample, tap not applied
    long long bit = 0;          // index of the next sampling instant
    std::vector<Tap> taps;

    double instant(long long index) const { return phase + double(index) * ui; }

    // Blocks by stage and code
    static const double (*transfer_of(int stage, int code))[2]
    {
        switch (stage) {
        case FRONTEND: return tables::frontend[code];
        case CTLE1:    return tables::ctle1[code];
        case CTLE2:    return tables::ctle2[code];
        default:       return tables::summer;
        }
    }

    static Shape shape_of(int stage, int code)
    {
        switch (stage) {
        case FRONTEND: return Shape{tables::curve_frontend[code]};
        case CTLE1:    return Shape{tables::curve_ctle1};
        case CTLE2:    return Shape{tables::curve_ctle2};
        default:       return Shape{tables::curve_summer};
        }
    }

    static int code_of(int stage, const Codes &given)
    {
        return stage == FRONTEND ? given.vga : stage == SUMMER ? 0 : given.ctle;
    }

    Filter &filter(int stage, int code)
    {
        auto key = std::make_pair(stage, code);
        auto found = filters.find(key);
        if (found == filters.end()) {
            size_t ahead = 0;
            auto made = std::make_unique<Filter>(block_taps(transfer_of(stage, code), step, ahead));
            found = filters.emplace(key, std::move(made)).first;
        }
        return *found->second;
    }

    // pulse of one UI from an impulse response in 1/s
    std::vector<double> pulse_of(const std::vector<double> &impulse) const
    {
        size_t width = std::max<long>(1, std::lround(ui / step));
        std::vector<double> pulse(impulse.size());
        double sum = 0;
        for (size_t n = 0; n < impulse.size(); ++n) {
            sum += impulse[n];
            if (n >= width)
                sum -= impulse[n - width];
            pulse[n] = sum * step;
        }
        return pulse;
    }

    // The chord of the block's curve from the level of a steady -1 stream to the peak of an isolated one
    // in it, both from the filtered impulse. Ahead of the CTLE the stream's level is well above the pulse
    // peak, and it sets the compression there.
    double chord(const Shape &shape, const std::vector<double> &filtered) const
    {
        std::vector<double> pulse = pulse_of(filtered);
        auto peak = std::max_element(pulse.begin(), pulse.end(),
                                     [](double a, double b) { return std::fabs(a) < std::fabs(b); });
        double rise = 2 * *peak;
        double steady = 0;
        for (double value : filtered)
            steady -= value * step;
        return std::fabs(rise) > 1e-15 ? (shape(steady + rise) - shape(steady)) / rise : 1.0;
    }

    // one block on the operating copy: filtered, then its chord gain applied
    double through(int stage, int code, std::vector<double> &signal)
    {
        signal = filter(stage, code).apply(signal);
        double gain = chord(shape_of(stage, code), signal);
        for (auto &value : signal)
            value *= gain;
        return gain;
    }

    // Init works on a copy of the impulse scaled so that a long run of ones reaches tx_swing / 2 at the
    // pads (the step response's peak). Every gain is taken on that copy, so the returned impulse is
    // linear in the given one.
    void set_operating(const double *victim, long row_size)
    {
        double sum = 0, peak = 0;
        for (long n = 0; n < row_size; ++n) {
            sum += victim[n] * step;
            peak = std::max(peak, std::fabs(sum));
        }
        if (!(peak > 0) || !std::isfinite(peak))
            throw Failure(format("the impulse's step response must rise from zero, its peak is %g", peak));
        scale = settings.tx_swing / 2 / peak;
        operating.assign(victim, victim + row_size);
        for (auto &value : operating)
            value *= scale;
    }

    // pulse at a time, linear between samples, 0 outside the record
    double read(const std::vector<double> &pulse, double time) const
    {
        long count = long(pulse.size());
        if (time < 0 || time > double(count - 1) * step)
            return 0.0;
        double position = time / step;
        long i = std::min(long(position), count - 2);
        double w = position - double(i);
        return pulse[size_t(i)] + w * (pulse[size_t(i + 1)] - pulse[size_t(i)]);
    }

    // Fraction of the tap that decision d[k - lag] puts on sample k. Each phase's tap follows the other
    // phase's decisions and moves tap_delay after them, so only odd lags carry it.
    double settling(long lag) const
    {
        auto risen = [&](double time) { return time > 0 ? -std::expm1(-time / tables::tap_tau) : 0.0; };
        if (lag <= 0 || lag % 2 == 0)
            return 0.0;
        return risen(double(lag) * ui - tables::tap_delay) - risen(double(lag - 2) * ui - tables::tap_delay);
    }

    static double step_of(int tap, int tap_sign)
    {
        double polarity = tap_sign ? tables::tap_sign_factor : -tables::tap_sign_factor;
        return polarity * tap * tables::tap_lsb;
    }

    // tap code and sign that cancel a first post-cursor, as the LMS loop leaves them
    static void cancel(double post, Codes &given)
    {
        given.tap = int(std::clamp<long>(std::lround(std::fabs(post) / tables::tap_lsb), 0, TAP_CODES - 1));
        int wanted = post >= 0 ? -1 : 1;
        given.tap_sign = tables::tap_sign_factor == wanted ? 1 : 0;
    }

    // Main cursor, first post-cursor and inner eye at one instant. A following tap cancels h1 there as
    // the LMS loop would, a held one keeps the trial's codes.
    void judge(const std::vector<double> &pulse, double instant, bool follow_tap, Trial &trial) const
    {
        trial.sample = instant;
        trial.main = read(pulse, instant);
        trial.post = read(pulse, instant + ui);
        if (follow_tap)
            cancel(trial.post, trial.codes);
        double tap = step_of(trial.codes.tap, trial.codes.tap_sign);
        long lags = long(std::ceil(double(pulse.size()) * step / ui)) + 1;
        long last = std::min(lags, long(std::lround(ISI_SPAN / ui)));
        double spread = 0;
        for (long lag = -lags; lag <= last; ++lag)
            if (lag != 0)
                spread += std::fabs(read(pulse, instant + double(lag) * ui) + tap * settling(lag));
        trial.height = 2 * (trial.main - spread);
        trial.score = trial.main > 0 ? trial.height / trial.main : -std::numeric_limits<double>::infinity();
    }

    // The one-tap eye is scanned at PHASES instants over one UI about the middle of the span where the
    // pulse is above 90 % of its peak, so a flat top is centred. The sample is the middle of the open span
    // around the best instant, its crossings interpolated, or the best instant when the eye is closed.
    void measure(Trial &trial, const std::vector<double> &equalised, bool follow_tap) const
    {
        std::vector<double> pulse = pulse_of(equalised);
        long count = long(pulse.size());
        double peak = *std::max_element(pulse.begin(), pulse.end());
        if (!(peak > 0))
            throw Failure("the equalised pulse never rises above zero");
        long rise = 0, fall = count - 1;
        while (pulse[size_t(rise)] < 0.9 * peak)
            ++rise;
        while (pulse[size_t(fall)] < 0.9 * peak)
            --fall;
        double middle = 0.5 * double(rise + fall) * step;

        std::vector<double> instants, heights;
        for (int k = 0; k < PHASES; ++k) {
            Trial probe = trial;
            instants.push_back(middle + (double(k) / PHASES - 0.5) * ui);
            judge(pulse, instants.back(), follow_tap, probe);
            heights.push_back(probe.height);
        }
        long best = long(std::max_element(heights.begin(), heights.end()) - heights.begin());
        double centre = instants[size_t(best)];
        if (heights[size_t(best)] > 0) {
            double spacing = ui / PHASES;
            long left = best, right = best;
            while (left > 0 && heights[size_t(left - 1)] > 0)
                --left;
            while (right < PHASES - 1 && heights[size_t(right + 1)] > 0)
                ++right;
            double opening = instants[size_t(left)], closing = instants[size_t(right)];
            if (left > 0)
                opening -= heights[size_t(left)] / (heights[size_t(left)] - heights[size_t(left - 1)]) * spacing;
            if (right < PHASES - 1)
                closing += heights[size_t(right)] / (heights[size_t(right)] - heights[size_t(right + 1)]) * spacing;
            centre = 0.5 * (opening + closing);
        }
        judge(pulse, centre, follow_tap, trial);
    }

    // Code search
    Trial evaluate(const Codes &given, bool follow_tap)
    {
        auto front = fronts.find(given.vga);
        if (front == fronts.end()) {
            std::vector<double> signal = operating;
            double gain = through(FRONTEND, given.vga, signal);
            front = fronts.emplace(given.vga, std::make_pair(std::move(signal), gain)).first;
        }
        Trial trial;
        trial.codes = given;
        trial.gains[FRONTEND] = front->second.second;
        std::vector<double> signal = front->second.first;
        for (int stage = CTLE1; stage < STAGES; ++stage)
            trial.gains[stage] = through(stage, code_of(stage, given), signal);
        measure(trial, signal, follow_tap);
        return trial;
    }

    // gain and CTLE codes with the tap that the LMS loop would leave, each pair run once
    const Trial &adapted(int vga, int ctle)
    {
        auto key = std::make_pair(vga, ctle);
        auto known = trials.find(key);
        if (known == trials.end())
            known = trials.emplace(key, evaluate(Codes{vga, ctle, 0, 0}, true)).first;
        return known->second;
    }

    // gain code whose main cursor is nearest the logic's target; the main cursor rises with the code
    const Trial &gain_for_target(int ctle)
    {
        auto trial = [&](int vga) -> const Trial & { return adapted(vga, ctle); };
        int low = 1, high = VGA_CODES - 1;
        while (low < high) {
            int middle = (low + high) / 2;
            if (trial(middle).main < tables::main_target)
                low = middle + 1;
            else
                high = middle;
        }
        int best = low;
        if (low - 1 >= 1 && std::fabs(trial(low - 1).main - tables::main_target) <=
                                std::fabs(trial(low).main - tables::main_target))
            best = low - 1;
        return trial(best);
    }

    // Every CTLE code at its own gain code; the highest code within CTLE_TIE of the best score. The tap
    // and the sample depend on each other, so the tap is then held and corrected until it stays.
    Trial search()
    {
        std::vector<Trial> found;
        for (int ctle = 0; ctle < CTLE_CODES; ++ctle)
            found.push_back(gain_for_target(ctle));
        double top = -std::numeric_limits<double>::infinity();
        for (const auto &trial : found)
            top = std::max(top, trial.score);
        if (!std::isfinite(top))
            throw Failure("no CTLE code opens a main cursor");
        double floor = top - CTLE_TIE * std::fabs(top);
        int ctle = CTLE_CODES - 1;
        while (ctle > 0 && !(found[size_t(ctle)].score >= floor))
            --ctle;

        Codes held = found[size_t(ctle)].codes;
        Trial trial;
        for (int round = 0; round < TAP_ROUNDS; ++round) {
            trial = evaluate(held, false);
            Codes wanted = held;
            cancel(trial.post, wanted);
            if (wanted.tap == held.tap && wanted.tap_sign == held.tap_sign)
                break;
            held = wanted;
        }
        return trial;
    }

    void build(double sample_interval, double bit_time, const Settings &given, const double *victim, long row_size)
    {
        step = sample_interval;
        ui = bit_time;
        settings = given;
        set_operating(victim, row_size);
        chosen = settings.adapt ? search() : evaluate(settings.codes, false);
        codes = chosen.codes;

        for (int stage = FRONTEND; stage < STAGES; ++stage) {
            size_t ahead = 0;
            int code = code_of(stage, codes);
            blocks.push_back({STAGE_NAMES[stage], Filter(block_taps(transfer_of(stage, code), step, ahead)),
                              shape_of(stage, code), chosen.gains[stage]});
            latency += double(ahead) * step;
        }
        phase = std::fmod(std::fmod(chosen.sample, ui) + ui, ui);
        tap_step = step_of(codes.tap, codes.tap_sign);
        taps.assign(2, Tap(tables::tap_tau));

        // the search's filters and records are not needed by GetWave
        filters.clear();
        fronts.clear();
        trials.clear();
        operating.clear();
        operating.shrink_to_fit();
    }

    void follow(double *column, long row_size)
    {
        std::vector<double> signal(column, column + row_size);
        for (auto &block : blocks) {
            signal = block.filter.apply(signal);
            for (auto &value : signal)
                value *= block.gain;
        }
        std::copy(signal.begin(), signal.end(), column);
    }

    // The DFE's settled tap goes into the victim's impulse as one UI of level centred one UI after the
    // main cursor, scaled back from the operating copy, so the returned pulse's first post-cursor is h1
    // less the tap. Its other cursors are left as they are.
    void add_tap(double *victim, long row_size) const
    {
        long width = std::max<long>(1, std::lround(ui / step));
        long at = std::lround((chosen.sample + ui) / step - 0.5 * double(width - 1));
        if (at >= 0 && at < row_size)
            victim[at] += tap_step * settling(1) / scale / step;
    }

    long get_wave(double *wave, long count, double *clock_times)
    {
        std::vector<double> buffer(wave, wave + count);
        for (auto &block : blocks) {
            block.filter.run(buffer.data(), buffer.data(), size_t(count));
            for (auto &value : buffer)
                value = block.shape(value);
        }

        long clocks = 0;
        for (long n = 0; n < count; ++n, ++sample) {
            double time = double(sample) * step;
            double now = buffer[size_t(n)];

            // decisions at the instants up to this sample, the summer read between samples
            while (instant(bit) <= time) {
                double at = instant(bit);
                double value = sample == 0 ? now : previous + (now - previous) * (at - (time - step)) / step;
                Tap &own = taps[size_t(bit % 2)];
                double decision = value + tap_step * own.level(at) > 0 ? 1.0 : -1.0;
                taps[size_t(1 - bit % 2)].push(at + tables::tap_delay, decision);
                if (clock_times)
                    clock_times[clocks] = at - ui / 2;
                ++clocks;
                ++bit;
            }

            // each UI shows the summer of the phase that samples it
            long long window = (long long)std::floor((time - (phase - ui / 2)) / ui);
            long long parity = ((window % 2) + 2) % 2;
            wave[n] = now + tap_step * taps[size_t(parity)].level(time);
            previous = now;
        }
        if (clock_times)
            clock_times[clocks] = -1.0;
        return clocks;
    }

    std::string outputs() const
    {
        return "(" + root + format(" (latency %.9g)", latency) + " (chosen_vga_code " + std::to_string(codes.vga) +
               ") (chosen_ctle_code " + std::to_string(codes.ctle) + ") (chosen_tap_code " +
               std::to_string(codes.tap) + ") (chosen_tap_sign " + std::to_string(codes.tap_sign) + "))";
    }

    std::string describe() const
    {
        std::string text = std::string(ROOT_NAME) + " at " + tables::corner + (settings.adapt ? ", adapted" : ", given") +
                           ": vga " + std::to_string(codes.vga) + ", ctle " + std::to_string(codes.ctle) + ", tap " +
                           std::to_string(codes.tap) + ", tap_sign " + std::to_string(codes.tap_sign) +
                           format("; chord gains at tx_swing %.4g V", settings.tx_swing);
        for (const auto &block : blocks)
            text += std::string(" ") + block.name + format(" %.4f", block.gain);
        text += format("; main cursor %.4g V", chosen.main) + format(", h1 %.4g V", chosen.post) +
                format(" before the tap at tx_swing, score %.4f", chosen.score);
        text += format("; sampled %.4f UI after the bit boundary", phase / ui);
        text += format("; latency %.4g s", latency);
        text += format("; no noise added, slicer noise %.3g V rms is left to the simulator", tables::slicer_noise);
        return text;
    }
};

}   // namespace

// -----------------------------------------------------------------------------
// AMI entry points
// -----------------------------------------------------------------------------
// A failed call returns 0 and a message that begins with "error: ".
extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg)
{
    Model *model = new (std::nothrow) Model;
    if (model == nullptr)
        return 0;
    if (AMI_memory_handle)
        *AMI_memory_handle = model;
    try {
        Settings settings = parse_parameters(AMI_parameters_in, model->root);
        if (impulse_matrix == nullptr || row_size < 2 || aggressors < 0)
            throw Failure("the impulse matrix is missing or has fewer than two rows");
        if (!(sample_interval > 0) || !std::isfinite(sample_interval) || !(bit_time >= 2 * sample_interval) ||
            !std::isfinite(bit_time))
            throw Failure(format("bit_time must hold two samples or more, sample_interval %g s", sample_interval));

        model->build(sample_interval, bit_time, settings, impulse_matrix, row_size);
        for (long column = 0; column <= aggressors; ++column)
            model->follow(impulse_matrix + column * row_size, row_size);
        model->add_tap(impulse_matrix, row_size);

        model->parameters_out = model->outputs();
        model->message = model->describe();
        model->ready = true;
    } catch (const std::exception &error) {
        model->parameters_out = "(" + model->root + ")";
        model->message = std::string("error: ") + error.what();
    }
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());
    if (msg)
        *msg = const_cast<char *>(model->message.c_str());
    return model->ready ? 1 : 0;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                 void *AMI_memory)
{
    Model *model = static_cast<Model *>(AMI_memory);
    if (clock_times)
        clock_times[0] = -1.0;
    if (model == nullptr || !model->ready || wave == nullptr || wave_size < 0)
        return 0;
    try {
        model->get_wave(wave, wave_size, clock_times);
    } catch (const std::exception &) {
        model->ready = false;
        return 0;
    }
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());
    return 1;
}

long AMI_Close(void *AMI_memory)
{
    delete static_cast<Model *>(AMI_memory);
    return 1;
}

}   // extern "C"
