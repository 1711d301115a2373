#include <atomic>
#include <chrono>
#include <mutex>
#include <set>
#include <stdexcept>
#include <thread>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "simulation/runner.hpp"

using namespace fitswing;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("each index runs once, and a worker runs one task at a time", "[pool]") {
    const std::size_t count = 40;
    const int workers = 4;
    std::vector<std::atomic<int>> runs(count);
    std::vector<std::atomic<int>> busy(workers);
    std::atomic<bool> overlap{false};
    std::atomic<bool> bad_worker{false};
    std::mutex used_lock;
    std::set<int> used;

    run_pool(count, workers, [&](std::size_t index, int worker) {
        if (worker < 0 || worker >= workers) {
            bad_worker = true;
            return true;
        }
        if (busy[worker].exchange(1) != 0)
            overlap = true;
        {
            std::lock_guard<std::mutex> hold(used_lock);
            used.insert(worker);
        }
        ++runs[index];
        std::this_thread::sleep_for(std::chrono::milliseconds(2));
        busy[worker] = 0;
        return true;
    });

    for (std::size_t i = 0; i < count; ++i)
        CHECK(runs[i] == 1);
    CHECK_FALSE(overlap);
    CHECK_FALSE(bad_worker);
    CHECK(used.size() > 1);
}

TEST_CASE("no more workers than tasks", "[pool]") {
    std::mutex used_lock;
    std::set<int> used;
    run_pool(2, 8, [&](std::size_t, int worker) {
        std::lock_guard<std::mutex> hold(used_lock);
        used.insert(worker);
        return true;
    });
    CHECK(used.size() <= 2);
    CHECK(*used.rbegin() <= 1);

    int calls = 0;
    run_pool(0, 3, [&](std::size_t, int) { return ++calls > 0; });
    CHECK(calls == 0);
}

TEST_CASE("no index is handed out after a task returns false", "[pool]") {
    std::vector<std::size_t> ran;
    run_pool(100, 1, [&](std::size_t index, int) {
        ran.push_back(index);
        return index != 3;
    });
    CHECK(ran == std::vector<std::size_t>{0, 1, 2, 3});
}

TEST_CASE("a task's exception reaches the caller after the workers end", "[pool]") {
    std::vector<std::size_t> ran;
    CHECK_THROWS_WITH(run_pool(50, 1,
                               [&](std::size_t index, int) {
                                   ran.push_back(index);
                                   if (index == 5)
                                       throw std::runtime_error("task 5 broke");
                                   return true;
                               }),
                      ContainsSubstring("task 5 broke"));
    CHECK(ran.size() == 6);

    CHECK_THROWS_WITH(run_pool(50, 3,
                               [](std::size_t index, int) {
                                   if (index == 5)
                                       throw std::runtime_error("task 5 broke");
                                   return true;
                               }),
                      ContainsSubstring("task 5 broke"));
}

TEST_CASE("a pool needs a worker", "[pool]") {
    CHECK_THROWS_WITH(run_pool(3, 0, [](std::size_t, int) { return true; }), ContainsSubstring("at least one"));
}
