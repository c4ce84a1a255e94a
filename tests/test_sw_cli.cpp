#include "check.hpp"

#include <cstdio>
#include <string>
#include <sys/wait.h>

using check::expect;

namespace {

struct Run {
    int status = -1;
    std::string out;
    std::string err;
};

std::string capture(const std::string &command, int &status) {
    std::string text;
    FILE *pipe = popen(command.c_str(), "r");
    if (!pipe) {
        status = -1;
        return text;
    }
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe))
        text += buffer;
    int code = pclose(pipe);
    status = WIFEXITED(code) ? WEXITSTATUS(code) : -1;
    return text;
}

Run run(const std::string &arguments) {
    Run result;
    int ignored;
    std::string command = std::string(HAIFRACWORD) + " " + arguments;
    result.out = capture(command + " 2>/dev/null", result.status);
    result.err = capture(command + " 2>&1 >/dev/null", ignored);
    return result;
}

bool has(const std::string &text, const std::string &part) {
    return text.find(part) != std::string::npos;
}

void expect_word(const std::string &argument, const std::string &nint, const std::string &frac,
                 const std::string &frequency, const std::string &error) {
    Run result = run(argument);
    expect(result.status == 0, argument + ": exit " + std::to_string(result.status));
    expect(has(result.out, "nint = " + nint + "\n") && has(result.out, "frac = " + frac + "\n"),
           argument + ": word in\n" + result.out);
    expect(has(result.out, "frequency_hz = " + frequency + "\n") &&
               has(result.out, "error_hz = " + error + "\n"),
           argument + ": frequency in\n" + result.out);
}

void expect_refused(const std::string &argument, const std::string &reason) {
    Run result = run(argument);
    expect(result.status == 1, argument + ": exit " + std::to_string(result.status));
    expect(result.out.empty(), argument + ": nothing on stdout");
    expect(has(result.err, "error:") && has(result.err, reason), argument + ": message\n" + result.err);
}

}  // namespace

int main() {
    // good targets
    expect_word("819.2M", "16", "402652", "819199998.4741", "-1.5259");
    expect_word("819200000", "16", "402652", "819199998.4741", "-1.5259");
    expect_word("819.2MHz", "16", "402652", "819199998.4741", "-1.5259");
    expect_word("0.8192G", "16", "402652", "819199998.4741", "-1.5259");
    expect_word("640M", "12", "838858", "639999980.9265", "-19.0735");
    expect_word("960M", "19", "209715", "960000019.0735", "19.0735");
    expect(run("819.2M").err.empty(), "819.2M: no warning");

    // outside the specified range
    expect_word("1.25G", "25", "0", "1250000000.0000", "0.0000");
    Run far = run("1.25G");
    expect(has(far.err, "warning:") && has(far.err, "640 to 960 MHz"), "1.25G: warning\n" + far.err);
    expect_word("550M", "11", "0", "550000000.0000", "0.0000");

    // bad input
    expect_refused("0", "not a positive finite frequency");
    expect_refused("-819.2M", "not a positive finite frequency");
    expect_refused("nan", "not a positive finite frequency");
    expect_refused("inf", "not a positive finite frequency");
    expect_refused("1350M", "divider cannot take");
    expect_refused("549M", "divider cannot take");
    expect_refused("abc", "not a frequency");
    expect_refused("819.2X", "not a frequency");
    expect_refused("''", "not a frequency");

    // usage
    Run bare = run("");
    expect(bare.status == 2 && has(bare.err, "usage:"), "no argument: usage and exit 2");
    Run two = run("819.2M 960M");
    expect(two.status == 2, "two arguments: exit 2");
    Run help = run("--help");
    expect(help.status == 0 && has(help.out, "usage:"), "--help: usage on stdout");

    return check::summary("test_sw_cli");
}
